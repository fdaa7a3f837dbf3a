* conversion: five conversions at 1 MS/s through sar8's pins, driven by the SAR register model, then a slow reference

* SMP is high for 750 ns of each 1 us, and the comparator's bias is on for the other 250 ns. The
* register strobes 100 ns after SMP falls, once the bias has settled, and leaves 6 ns between each
* driver input edge and the next strobe.
* Before the first sampling phase the register's power-up state holds the P side's plates at VREF
* and the N side's at ground, with the switches off, CLK low and the bias on. VREF steps down by a
* tenth and back there: the step of TOPP - TOPN over the step of VREF is alpha, the differential
* gain of one side's array, cross-coupling to the other top plate included. The .ic holds the top
* plates at mid-supply for the DC point only.
* The inputs are the centres of codes 8, 125, 247, 127 and 128 for alpha 0.9103, its value at tt
* on the extracted cells. Code 125 takes the most from VREF of any code after any other, by
* tools/energy_hand.py on the extracted array. The run ends 1 ns into a sixth sampling phase, so
* that the fifth period is whole from SMP's rise to the next.
* The second analysis is the settling reference: the same inputs, with a 60 ns window, so that
* every bit pattern is held long before its strobe. Both analyses save the supply currents, from
* which the post script takes the energy of each period of the first.
* benches/conversion.py reads conversion.txt and reference.txt, checks the register at the pins and
* prints the figures. Nothing but the block touches TOPP and TOPN.
Xdut vinp vinn smp smpb clk dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 outp outn valid
+ topp topn vdd vref 0 sar8
Xreg smp outp valid clk dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ store b7 b6 b5 b4 b3 b2 b1 b0 sar_register window={window}
.include sar_register.spice

.param window=6 sampling=750n period=1u conversions=5
.param alpha_typical=0.9103
.param lsb_typical={2 * alpha_typical * vdd / 256}
.param vd1={(8 - 127.5) * lsb_typical}
.param vd2={(125 - 127.5) * lsb_typical}
.param vd3={(247 - 127.5) * lsb_typical}
.param vd4={(127 - 127.5) * lsb_typical}
.param vd5={(128 - 127.5) * lsb_typical}
.csparam stop={41n + conversions * period}

Vdd vdd 0 {vdd}
Vref vref 0 pwl(0 {vdd} 10n {vdd} 11n {0.9 * vdd} 30n {0.9 * vdd} 31n {vdd})
Vsmp smp 0 pulse(0 {vdd} 40n 0.1n 0.1n {sampling} {period})
Vsmpb smpb 0 pulse({vdd} 0 40n 0.1n 0.1n {sampling} {period})
* each input steps 2 ns into its sampling phase
Vinp vinp 0 pwl(0 {vdd / 2} 42n {vdd / 2} 43n {(vdd + vd1) / 2} {42n + period} {(vdd + vd1) / 2}
+ {43n + period} {(vdd + vd2) / 2} {42n + 2 * period} {(vdd + vd2) / 2} {43n + 2 * period} {(vdd + vd3) / 2}
+ {42n + 3 * period} {(vdd + vd3) / 2} {43n + 3 * period} {(vdd + vd4) / 2} {42n + 4 * period} {(vdd + vd4) / 2}
+ {43n + 4 * period} {(vdd + vd5) / 2})
Vinn vinn 0 pwl(0 {vdd / 2} 42n {vdd / 2} 43n {(vdd - vd1) / 2} {42n + period} {(vdd - vd1) / 2}
+ {43n + period} {(vdd - vd2) / 2} {42n + 2 * period} {(vdd - vd2) / 2} {43n + 2 * period} {(vdd - vd3) / 2}
+ {42n + 3 * period} {(vdd - vd3) / 2} {43n + 3 * period} {(vdd - vd4) / 2} {42n + 4 * period} {(vdd - vd4) / 2}
+ {43n + 4 * period} {(vdd - vd5) / 2})
.ic v(topp)={vdd / 2} v(topn)={vdd / 2}
* With the trapezoidal rule, first decisions on inputs of a few mV came out either way; with Gear,
* 0.3 mV either side decided right. ngspice's default charge tolerance, 1e-14 C, is more than most nodes of
* the comparator hold, so in regeneration only the step limit held the step, and runs with a 1 ns limit
* (4 of 6 at ff_cold) and once one with 0.4 ns stopped on "Timestep too small" in a decision. At 1e-15 C the
* truncation error of those nodes sets the step, and no run stopped with a 5 ns limit (doc/sar8.rst, Cost).
* On the extracted block KLU takes about a third of Sparse 1.3's time, with the same codes and alpha and the
* top-plate difference at every strobe within 0.03 mV of Sparse's. On the schematic netlist KLU stopped on
* "Timestep too small" at VINN's branch, so the tests run the schematic with Sparse.
.option method=gear klu chgtol=1e-15

.control
set wr_singlescale
set wr_vecnames
tran 1n $&stop 0 5n
let vd = v(vinp) - v(vinn)
wrdata conversion.txt v(vdd) v(vref) v(smp) v(clk) v(valid) v(outp) v(outn) v(store)
+ v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
+ v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) vd v(topp) v(topn) i(vdd) i(vref)
* The reference: every bit pattern held for 60 ns before its strobe, in periods of 900 ns with SMP
* high for 250 ns. Bit 7's settling error, which is only the sampled difference, is then 0.002 LSB_q;
* with SMP high for 100 ns it was 0.007.
alterparam window=60
alterparam sampling=250n
alterparam period=900n
reset
tran 1n $&stop 0 5n
let vd = v(vinp) - v(vinn)
wrdata reference.txt v(vdd) v(vref) v(smp) v(clk) v(valid) v(outp) v(outn) v(store)
+ v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
+ v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) vd v(topp) v(topn) i(vdd) i(vref)
.endc
.end
