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
