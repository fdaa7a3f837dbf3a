Comparator
==========

The comparator of ``sar8`` is a StrongARM latch with a PMOS input pair whose tail current is limited by a biased PMOS device. An SR latch holds each decision through reset, and a VALID output tells the SAR register when the held decision is the new one. Every device is a 3.3 V thick-oxide transistor, and every finger is its own instance in the schematic, because the kit draws one mismatch sample for each instance and the extracted layout lists one device for each finger.

Circuit
-------

CLK high is the evaluate phase. An inverter makes CLKB, which drives the tail switch and the four reset switches. During reset (CLK low) the reset NMOS switches pull the integrating nodes DP and DN and the latch nodes OP and ON to VSS, so nothing of the previous decision is left on them (the memory effect of Section II-B of the paper).

When CLK rises, the clocked PMOS switch MSW connects the tail device MTAIL to VDD. MTAIL is a 40/2 um PMOS in saturation, biased from BIAS, so the tail carries a fixed current of about 100 uA instead of the large, input-dependent current of a bare clocked switch. The pair MINP and MINN charges DP and DN from VSS at a rate set by its share of that current. Once DP and DN pass the threshold of the latch PMOS devices, the cross-coupled PMOS (MLPP, MLPN) and NMOS (MLNP, MLNN) regenerate OP and ON apart. OP wins when VINP is below VINN.

OP and ON are buffered by two equal inverters into OPB and ONB, which drive a NAND SR latch. OUTP is set when ON wins, so OUTP is high when VINP is above VINN. The latch holds its state while OPB and ONB are both high during reset.

VALID is the OAI22 function of ONB, OUTN, OPB and OUTP, buffered by two inverters:

.. code-block:: text

   VALID = ON · not(OUTN) + OP · not(OUTP)

It rises only when the latch output that moves last has moved. For a new decision of 1 after a 0, ONB falls first, OUTP rises, then OUTN falls, and only the fall of OUTN lets VALID rise. For a decision equal to the previous one, VALID rises as soon as the latch node wins, because the outputs are already right. VALID falls at reset, when ON and OP return to VSS. A register clocked by VALID therefore never stores the previous decision (second review, case 4).

Bias
----

The bias is drawn in the cell from the kit's devices. A long NMOS MRES (0.5/15 um, gate EN) draws about 10 uA from the diode-connected PMOS MREF (4/2 um), and MTAIL mirrors it ten times. Three 4/2 um PMOS gate capacitors (MDEC) hold BIAS against the kick of the clock edges. When EN is low, MRES is off and MOFF pulls BIAS to VDD, so MTAIL is off and the comparator draws no static current. EN must be high during the conversion and for long enough before the first strobe that BIAS has settled (see the start-up figure below).

Ports
-----

=====  =========  ===================================================================
Port   Direction  Function
=====  =========  ===================================================================
VINP   in         positive input (top plate TOPP)
VINN   in         negative input (top plate TOPN)
CLK    in         high to evaluate, low to reset
EN     in         high to bias the tail, low to switch the bias current off
OUTP   out        held decision, high when VINP was above VINN at the last strobe
OUTN   out        complement of OUTP
VALID  out        high once OUTP and OUTN hold the decision of this strobe, low in reset
VDD    inout      3.3 V supply, NWell ties
VSS    inout      ground, substrate ties
=====  =========  ===================================================================

Choice of circuit
-----------------

The circuit was chosen by the offset_drift row, which holds the offset's change over the common mode that switchback traverses (0.83 to 1.65 V) to 0.15 LSB_q (3.3 mV). An earlier probe had shown that a StrongARM with the clocked tail switch alone misses it at any pair size that the top plates can carry, because the latch's own offset is divided by an integration gain that falls at low common mode, where the pair's overdrive is largest. A tail that limits its current holds the pair's overdrive nearly constant over the common mode, so that gain no longer moves with it.

We compared two candidates at schematic level with the same 16/2 um input pair (4 fingers of 4/2 um per device):

* A: the circuit above, with a clocked switch (4/0.45 um) in series with a 40/2 um tail source mirrored from a 10 uA reference.
* B: the clocked tail switch alone, with larger latch devices (PMOS 8/1 um, NMOS 4/1 um).

Offsets were found by bisection over +-256 mV in 14 steps at 0.83, 1.24 and 1.65 V, over 40 mismatch seeds at each corner, with both end checks of the offset bench. The study's scripts, job lists and per-seed results are in ``tools/comparator_study``, and every figure below comes from its runs of 2026-12-25.

=========  =========  ================  =================  ====================  =====================
Candidate  Corner     Worst drift (mV)  Median drift (mV)  Seeds within 3.3 mV   Worst offset, 1.24 V
=========  =========  ================  =================  ====================  =====================
A          tt         0.44              0.09               40/40                 3.73 mV (0.17 LSB_q)
A          ss_cold    0.53              0.09               40/40                 3.14 mV (0.14 LSB_q)
A          ff_hot     0.37              0.09               40/40                 4.42 mV (0.20 LSB_q)
B          tt         6.87              1.48               32/40                 7.48 mV (0.34 LSB_q)
B          ss_cold    4.94              1.31               38/40                 5.92 mV (0.27 LSB_q)
B          ff_hot     9.34              2.08               28/40                 10.27 mV (0.47 LSB_q)
=========  =========  ================  =================  ====================  =====================

Candidate A meets the drift row with a margin of six, candidate B misses it at all three corners. B's offset grows steadily as the common mode falls (seed 15 at tt: 11.6, 7.5 and 4.8 mV at 0.83, 1.24 and 1.65 V), while A's barely moves (its worst seed: 0.52, 1.02 and 1.05 mV). Bisecting the second of two clock cycles instead of a fresh start changed neither result.

===============================  ========================  ========================
Quantity (tt, no mismatch)       A                         B
===============================  ========================  ========================
Energy a decision                3.65 to 3.94 pJ           3.26 to 3.56 pJ
Input capacitance, reset         43 fF                     43 fF
Input capacitance, evaluation    98 fF                     151 fF
CLK to VALID, 1 mV, 5 corners    4.3 to 7.4 ns             2.5 to 5.0 ns
===============================  ========================  ========================

A's energy includes the reference current over one 25 ns cycle (0.86 pJ). The input capacitance in evaluation is taken at the balanced operating point by an AC analysis at 1 MHz. Both are below the 196 fF that the top plates can carry beside the switch and the wiring before alpha falls under 0.85. A is slower, because its tail carries about 67 uA in the first 2 ns against about 220 uA for B, but its slowest decision (7.8 ns at ss_hot for a 0.03 mV input) leaves margin in a 12 ns evaluate phase.

Half-width fault
----------------

The planted fault halves the width of every finger of the VINP input device. On the schematic without mismatch it moves A's offset to about -55 mV (-48 to -58 mV over tt, ss_cold and ff_hot, 2.2 to 2.6 LSB_q), so the offset row catches it. A's drift under the fault stays at 0.91 to 1.16 mV, inside the 3.3 mV limit, because the limited tail holds the overdrive of both devices over the common mode. The drift row therefore does not catch the fault on the chosen circuit. The fault's drift entry is kept and listed as a miss in ``signoff/pending``, and the circuit is not changed back to catch it. On candidate B the same fault gives 82.5 mV of drift at tt.

Bias current over the corners
-----------------------------

The reference current is set by MRES, so it follows the NMOS threshold and mobility. The tail current is the current through the clocked switch averaged over the first 2 ns of evaluation, with both inputs at 1.24 V.

=========  ===============  ==============  ===================
Corner     Reference (uA)   BIAS, DC (V)    Tail, 2 ns (uA)
=========  ===============  ==============  ===================
tt         10.4             2.045           67.0
ss_cold    12.2             1.941           77.4
ss_hot     7.6              2.083           55.9
ff_cold    15.7             1.996           87.1
ff_hot     9.4              2.142           67.7
=========  ===============  ==============  ===================

The reference spreads from 0.73 to 1.51 times its tt value and the tail from 0.84 to 1.30 times. The tail stays below ten times the reference because the clock edge kicks BIAS up by 0.17 to 0.23 V through the tail device's gate capacitance, and the reference takes several nanoseconds to pull it back. With EN high for 200 ns the reference takes 2.06 pC from VDD, 6.8 pJ. In a conversion, EN needs to be high only from about 50 ns before the first strobe (BIAS is within 7 mV of its final value 50 ns after EN rises) to the last decision, about 150 ns in all, so the reference costs about 5 pJ a conversion, and eight decisions about 31 pJ.

Layout
------

``lacis cell comparator`` draws the cell from the sizes in ``COMPARATOR`` of ``lacis/devices.py``. It writes the GDS, the LEF and a device record of what is drawn, but no netlist. The schematic netlist comes from ``schematics/comparator.sch`` through xschem, so LVS compares two independent descriptions. The schematic itself is written by ``schematics/make_comparator.py`` from its device table, one symbol for each finger, with the nets given by labels. A test checks that the committed schematic is what the script writes.

The cell is 30.66 x 53.77 um and has three bands, each in its own guard ring, under one ThickGateOx:

* the core PMOS in an ntap ring: the switch and the bias reference on top, the tail (10 fingers), the input pair, the latch PMOS,
* the core NMOS (latch and resets), the 15 um bias NMOS and the logic NMOS in a ptap ring,
* the logic PMOS in a second ntap ring, joined to the first on Metal3 at both sides.

The StrongARM core, the output inverters and the NAND latch are drawn once for the left half and once more through an x-mirror, so that every P net and its N twin have the same geometry. The input pair is two rows, each holding half of one device in its left half and half of the other in its right half, so the pair has a common centroid in both x and y. Each device has 4 fingers of 4/2 um, and two dummy fingers close every row end. Where twin nets must cross the axis (DP and DN cross twice), each takes one Metal4 bridge. Magic extracts coupling out to 8 um, so a wire near DP, DN, OPB or ONB on one side only is matched by a short stub on the other. VINP and VINN are short Metal4 stubs at the pair, to keep the top plates' load small.

The generator's test extracts the cell and compares the total capacitance of each twin pair, which must agree within 1 % or 0.05 fF, whichever is larger. In the extraction of 2026-12-25:

===========  ==================  ===================
Nets         Total (fF)          Difference
===========  ==================  ===================
VINP, VINN   7.234, 7.205        0.029 fF (0.40 %)
DP, DN       6.8945, 6.8944      0.0001 fF
OP, ON       8.534, 8.530        0.005 fF (0.05 %)
OPB, ONB     7.298, 7.294        0.003 fF (0.04 %)
OUTP, OUTN   7.579, 7.745        0.166 fF (2.15 %)
===========  ==================  ===================

OUTP and OUTN are not held to the limit. They leave the SR latch on different metals, and the OAI22 cannot be a mirror image, but the SR latch sits after the decision and does not set the offset.

The logic gates, the resets, MRES and MOFF are drawn with one finger each, and the generator refuses other finger counts for them. Our own checks (``make checks``) find the three guard rings closed and the cell clean in LU.b and the wide-metal spacing rules, with the farthest N+ area 5.9 um from a substrate tie.

Benches
-------

Three benches run on the extracted cell in ``signoff run signoff/sar8.toml``. Offset and noise are commands (``benches/offset.py``, ``benches/noise.py``), which check the netlist's ports first and write their own decks into the run folder. A comparator that fails one of their checks gets one line and no figure, so the row fails. A netlist without the comparator's ports, or an ngspice error, ends the run with one line on stderr and exit status 2.

offset
   At each of 0.83, 1.24 and 1.65 V of common mode, the bench first applies -128 mV and +128 mV and requires both decisions, with OUTP and OUTN within 10 % of the rails and VALID going from under 10 % to over 90 % of VDD. It then bisects over +-128 mV in 13 steps (31 uV). The range holds the half-width fault's offset, up to 111 mV. Each step is one transient from the DC point, with CLK rising at 1 ns, that stops when VALID passes 90 % of VDD or at 24 ns. The DC point is the end of a long reset, with TAIL run down, so these are the slowest decisions the comparator makes (VALID up to 12.6 ns after the edge at ss_cold). It prints ``drift_lsb`` (largest minus smallest offset), ``abs_lsb`` (the offset at 1.24 V) and the three offsets in mV. The runs use ``reltol=3e-4`` with a 200 ps step limit, because at the default reltol of 1e-3 about one sample in 30 stopped on "Timestep too small" at BIAS during regeneration. Against ``reltol=1e-4`` with 100 ps steps the offsets moved by at most one bisection step over 40 samples at each of tt, ss_cold and ff_hot, and a sample took two thirds of the time.

noise
   ``.noise`` at the balanced operating point (CLK high, both inputs at 1.24 V) gives the input-referred density at ``v(xdut.dp, xdut.dn)``. The bench checks that the DC point is balanced, because the density means nothing on one of the latched points. A noiseless transient gives the integration time T_int, from the lowest point of the DP and DN common mode after the clock edge to its crossing of 1.0 V, the latch PMOS threshold with its body bias. The prediction is the density integrated up to B = 1/(2 T_int). The S-curve is one transient of 196 decisions, 28 at each of 7 levels half a predicted sigma apart, in a fixed shuffled order, with a Gaussian random source of the same density on VINP. The levels are centred on the threshold that a noiseless bisection finds in the same running clock, because the threshold from a fresh DC start lies up to two sigma away. A maximum-likelihood fit of a Gaussian CDF gives ``sigma_lsb``, and ``tran_over_ac`` is the fitted sigma over the prediction. The source is ``trrandom`` with the header's seed, smoothed by a 0.1 ns RC, because ``trnoise`` drew a new sequence on every run whatever the seed. With 196 decisions the fit scatters by about 12.5 % (one sigma) around the true ratio.

valid_order
   Three decisions, 0, 1 and 0, with the input stepping during each reset and 10 fF on every output. It checks the three decisions and that VALID falls during reset, and prints the time from the later SR output reaching 90 % of its swing to VALID crossing mid-supply, for both changes, and the smaller as ``margin_ps``. Our own row ``valid_order`` in ``signoff/sar8.toml`` holds it above 0 ps at all five corners. Each evaluate phase is 20 ns, because the first decision starts from the DC point.

Tests
-----

``tests/test_comparator_benches.py`` runs both benches outside signoff on the schematic and on patched copies of it. A patch from ``tests/cases`` that ties both input gates to VINN (a stuck comparator) fails both benches with one line, and so does a netlist without VALID. The offset moves by -10 mV +- 0.2 mV when 10 mV is put in series with VINP, and a staircase of 81 decisions in one transient agrees with the bisection at 1.24 V within 0.3 mV (tt, seed 1). The S-curve fit recovers a known sigma to 0.5 % from exact expected counts, and the centring moves by -1 mV +- 0.125 mV with 1 mV in series with VINP. The pair's share of the ``.noise`` density is compared with 8kT(2/3)/gm from the operating point, and must lie between 1 and 2 times it. ``tests/test_valid_order.py`` finds a positive margin on the schematic at tt and ff_hot, a negative one when VALID is taken from the raw latch decision, and no figure for the stuck comparator.

Results
-------

From the clean-clone CI run of 2026-12-25 (``signoff run signoff/sar8.toml`` on two cores, after the commit that set the offset bench's range and tolerances), on the extracted cell, 40 mismatch samples at each of tt, ss_cold and ff_hot:

=========  =====================  =====================  ======================
Corner     drift_lsb, worst       abs_lsb, worst         abs_lsb, median
=========  =====================  =====================  ======================
tt         0.027                  0.202                  0.044
ss_cold    0.030                  0.183                  0.046
ff_hot     0.039                  0.239                  0.056
=========  =====================  =====================  ======================

The limits are 0.15 and 1 LSB_q. The noise rows from the same run, without mismatch:

=========  ============  ==============  ===========
Corner     sigma_lsb     tran_over_ac    T_int (ns)
=========  ============  ==============  ===========
tt         0.0188        1.043           1.74
ss_cold    0.0165        0.949           1.41
ss_hot     0.0252        1.237           2.32
ff_cold    0.0142        0.897           1.18
ff_hot     0.0229        1.231           1.94
=========  ============  ==============  ===========

The noise is 0.3 to 0.55 mV, far under the 0.2 LSB_q limit (4.4 mV). tran_over_ac lies inside 0.7 to 1.4, but at ss_hot and ff_hot it is only about one sigma of the fit's scatter under 1.4. The .noise density includes the latch devices, which conduct at the balanced point and not while DP and DN integrate, so the prediction errs high rather than low.

valid_order gave 142 to 251 ps of margin over the five corners on the extracted cell in the same run, against 80 to 148 ps on the schematic with the first version's 12 ns evaluate phases.

The half-width fault, planted by ``tests/faults/comparator_input_half_width.patch`` in both the layout and the schematic, moved the extracted offset to 4.38 to 5.08 LSB_q (96 to 111 mV) in the same CI run, so the offset row caught it on all 120 samples. It also raised the worst drift to 0.155 LSB_q at ff_hot (sample 1), just past the 0.15 limit, so the drift entry was caught by that one sample out of 120. The catch is that narrow because the limited tail holds the overdrive of both devices over the common mode (see the schematic study above). The sample's result is fixed by its seed, so the entry is caught on every run of the same netlist, but a change to the circuit or the bench can turn it into a miss, which then goes on the pending list with its figures.

Cost
----

On one thread of the development machine, one offset sample takes about 7 s on the extracted cell (45 transients of up to 23 ns, in ``signoff sim signoff/sar8.toml offset --samples 40`` on six cores, about 50 s for each corner's 40 samples), one noise run 60 to 66 s, and one valid_order run 3 s. The two comparator fault entries run the 120 offset samples again each, so the offset bench takes 360 samples in every sign-off run. In the clean-clone CI run of 2026-12-25 on two cores, ``signoff run signoff/sar8.toml`` took 1544 s, of which the spec check took 628 s and the faults check 916 s, and the whole CI run 1736 s.

=============  ===========================================  ===========================  =====================
Bench          Simulated time a run                         Wall time a run, one thread  Runs a sign-off
=============  ===========================================  ===========================  =====================
offset         up to 1.0 us (45 transients of up to 23 ns)  about 7 s                    120, and 240 in faults
noise          about 3 us (centring and 197 clock cycles)   60 to 66 s                   5
valid_order    84 ns                                        about 3 s                    5
=============  ===========================================  ===========================  =====================

Known weaknesses
----------------

* After a long reset (the sampling phase), TAIL runs down to about 0.35 V at ss_cold, and the tail current takes several nanoseconds to charge it back before the pair conducts. The first decision of a conversion therefore takes 8.1 to 12.3 ns for a 1 mV input over the five corners on the extracted cell (one transient from the DC point at each corner, CLK rising at 2 ns, run on 2026-12-25 on the netlist that ``signoff extract`` writes), against 4.1 to 7.8 ns for later ones in the schematic study. The SAR register is self-timed by VALID, so this costs time and not correctness.
* At the clock edge the pair's channel charge and the reset gates pull DP and DN about 0.45 V below ground (schematic study, ss_hot) for about a nanosecond, so the reset drains are briefly forward-biased.
* The clock edge kicks BIAS up by 0.17 to 0.23 V (schematic study, five corners), so the tail carries 56 to 87 uA early in evaluation instead of the mirrored 100 uA. BIAS is also the node on which ngspice stops with "Timestep too small" at loose tolerances.
