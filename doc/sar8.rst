sar8
====

``sar8`` is the analog core of the 8-bit differential SAR ADC: two sampling switches, the comparator, the capacitor array ``cdac8`` and its sixteen bottom-plate drivers. The SAR logic is not part of it. The benches drive the block through its pins with a register written as an XSPICE digital model (``benches/sar_register.spice``), which is what a user's own logic will have to do.

The input is sampled on the top plates TOPP and TOPN while SMP is high. During sampling the register holds the 64-unit plates (BP7, BN7) at VREF and the others at ground. When SMP falls the switches open and the top plates float. The comparator decides the MSB with no DAC switching, and the register then switches back one plate after each decision: after the MSB, the higher side's 64-unit plate falls to ground, and after each later decision the lower side's next plate rises to VREF. Eight decisions and seven switchings give the code, where code 128 is just above zero differential input.

Ports
-----

============  =========  ==============================================================================
Port          Direction  Function
============  =========  ==============================================================================
VINP, VINN    in         differential input, each side 0 to VREF around VREF/2
SMP, SMPB     in         sampling clock and its complement; the switches conduct while SMP is high
CLK           in         comparator clock, high to evaluate, low to reset
DP7 to DP0    in         drivers of the P side's plates, BPk = not DPk
DN7 to DN0    in         drivers of the N side's plates
OUTP, OUTN    out        held decision, OUTP high when TOPP was above TOPN at the last strobe
VALID         out        high once OUTP and OUTN hold the decision of this strobe, low in reset
TOPP, TOPN    inout      top plates, labelled for probing only; nothing outside the block connects to them
VDD           inout      3.3 V supply of the switches and the comparator
VREF          inout      3.3 V reference, the drivers' only supply
VSS           inout      ground
============  =========  ==============================================================================

The comparator's bias enable is tied to SMPB inside the block, so the bias is on exactly when the block is not sampling. Its reference draws about 10 uA, 33 pJ for each microsecond that it is on, so it cannot stay on through the whole period against the 60 pJ energy row. Driving it from SMPB keeps the block's ports as planned and lets no bench choose a waveform that flatters the energy figure. The cost is that the first strobe must wait for the bias to settle after sampling ends (third review, R8, in ``doc/design_review.rst``).

Schematic
---------

``schematics/sar8.sch`` places the symbols of the five instances (``symbols/``), with every pin labelled with its net. It is written by ``schematics/make_sar8.py``. ``make gds`` netlists it with xschem and appends the netlists of ``switch``, ``cdac8``, ``driver`` and ``comparator``, so LVS compares every device and sees no black box of our own cells. ``symbols/sar8.sym`` (written by ``symbols/make_sar8.py``) is the block's symbol for a user's schematic.

Layout
------

``lacis cell sar8 --parts build/cells`` (``lacis/cells/sar8.py``) places the four cells as instances of their own GDS and wires them. It refuses, with one line, a missing cell, a record of another cell or format, a LEF whose size disagrees with the GDS or the record, and a cell without a pin that the block wires. The block is 122.0 x 179.7 um, 21,923 um2 against the 50,000 um2 of the area stretch row.

The driver sits at the bottom and ``cdac8`` directly on it, with the same x, so each driver output meets its plate pin by abutment; a straight Metal4 line with exactly the pin's x span is drawn over each pair as well. The comparator sits above the array, mirrored in y and centred on the array's centre line, so that its inputs face down towards the top-plate exit, with the two switches 2 um either side of it and their outputs facing in. Each top plate leaves the array pin straight up on a 2 um TopMetal1 trunk into a 1.64 um TopMetal1 bar, which joins the switch's output and the comparator's input through via stacks. The TOPN side is the mirror image of the TOPP side (a test checks the shapes to 5 nm). The comparator's clock and outputs go straight up on Metal5 to the top edge, SMP and SMPB run on Metal4 above the comparator to both switches, and the inputs leave the switches on Metal3 to the side edges. Every port but TOPP and TOPN has a pin on the block's edge. TOPP and TOPN are labelled on their trunks inside the block, because taking them to the edge would only add top-plate parasitic.

VSS comes down a 3 um TopMetal1 column on each side, VDD a 2 um Metal5 column on each side of the upper part, and VREF up from the bottom edge on a 2.5 um Metal3 strap with ten Via2 a side onto the driver's VREF rails. Every supply path is sized for the peaks at the kit's DC current limits (the drivers draw about 3 mA from VREF for about a nanosecond, the comparator about 1 mA from VDD). The block has no guard ring of its own: each transistor cell has its closed rings, the array has no diffusion, and LU.b holds in the block (6.4 um at worst against 20 um).

The block is clean in drc, lvs (495 devices, 29 ports, every cell's devices compared), pex and lef in ``signoff run signoff/sar8.toml``, and in our ring check (nine closed rings) and rules check. ``views/sar8.lef`` and ``views/sar8.spice`` are committed.

Parasitics
----------

The block is extracted with resistance as well as capacitance (``parasitics = "rc"`` in ``signoff/sar8.toml``), so the benches of the block see the resistance of every driver and switch path, the array's own bottom-plate tracks included. Those tracks are the part that matters: the rc extraction splits the MSB plate of each side into about 210 resistors of tens of ohms a piece, against 463 Ω of the MSB driver's NMOS at tt. The wires that the block adds are small by comparison:

==============================  ==========  ========  =========  ================
Path                            Layer       Width     Length     Resistance
==============================  ==========  ========  =========  ================
driver output to plate pin      Metal4      0.20 um   0.95 um    0.49 Ω (103 mΩ/sq)
top-plate trunk                 TopMetal1   2.00 um   18.65 um   0.20 Ω (21 mΩ/sq)
bar, switch to trunk            TopMetal1   1.64 um   4.56 um    0.06 Ω
bar, trunk to comparator        TopMetal1   1.64 um   13.55 um   0.17 Ω
==============================  ==========  ========  =========  ================

The sheet resistances are the high corner of the kit's Magic extraction rules. Against the 463 Ω of the MSB driver and the roughly 1 kΩ of a sampling switch these are 0.1 % and 0.04 % of their paths, plus a few vias of 2 to 9 Ω each.

The extraction gives TOPP 1475.96 fF and TOPN 1475.61 fF of capacitors in all (``signoff extract signoff/sar8.toml sar8``, 2026-12-25, capacitors summed by net with each cmim by the kit's formula at cap_typ), 0.35 fF apart, against 0.45 fF for the array alone. Of each total, 1459 fF is the array, 7.2 fF the comparator's input, 5.4 fF the switch's output and 3.9 fF the block's own wiring. The block adds nothing measurable to the sixteen bottom plates (-0.02 to +0.02 fF), because the drivers abut the array.

The bench ``topplate`` (``benches/topplate.sp``) measures each plate's total by AC at 1 MHz on the extracted block in its hold state (switches off, comparator bias on, CLK low), so the devices' own capacitance counts as well, and our own row ``topplate_balance`` holds the difference at 2 fF, the limit of the build, at all five corners. ``signoff sim signoff/sar8.toml topplate`` of 2026-12-25:

=========  ==========  ==========  ==========
Corner     TOPP        TOPN        Difference
=========  ==========  ==========  ==========
tt         1532.0 fF   1531.6 fF   0.350 fF
ss_cold    1660.8 fF   1660.5 fF   0.347 fF
ss_hot     1662.0 fF   1661.6 fF   0.350 fF
ff_cold    1402.0 fF   1401.7 fF   0.354 fF
ff_hot     1403.1 fF   1402.7 fF   0.357 fF
=========  ==========  ==========  ==========

The difference agrees with the sum of the capacitors. The totals at tt are 56 fF above that sum, which we take to be the capacitance of the devices on each plate (the switch's junctions and its dummy devices' channels, the comparator's input gates), which a sum of the netlist's capacitors leaves out; this split was not measured device by device. The AC total is the one that fits the conversion bench: 1406.8 fF of array over 1532.0 fF is 0.918 for one side, and with the 13.6 fF between the plates the differential alpha comes to 0.910, near the 0.9089 that the conversion bench measured at tt, where the capacitor sum would give 0.944. The tests check the bench's sense and scale with 3 fF added to one plate and then the other, in copies of the schematic netlist (``tests/test_topplate.py``).

SAR register
------------

``benches/sar_register.spice`` is the SAR logic of the benches, in XSPICE digital gates (``d_dff``, ``d_and``, ``d_or``, ``d_inverter``, delays in ``d_buffer``, and the ADC and DAC bridges). It sees only the block's pins. SMP high sets the sampling state: DP7 = DN7 = 0, every other D input at 1 and CLK low. The first strobe comes 100 ns after SMP falls, once the comparator's bias has settled. In the extracted comparator alone, with EN stepped from a DC point with EN low, BIAS came within 1 mV of its final value after 64.9 ns at tt, 56.3 ns at ss_cold, 85.9 ns at ss_hot, 47.5 ns at ff_cold and 73.4 ns at ff_hot, and within 0.09 mV at 100 ns at every corner (runs of 2026-12-25; not an automated test). Each store, 0.5 ns after VALID rises, takes OUTP into the bit in turn, sets that bit's drivers by switchback (after bit 7, DP7 = OUTP and DN7 = not OUTP, so the higher side's 64-unit plate falls; after bits 6 to 1, the lower side's plate rises) and drops CLK. CLK rises again exactly WINDOW ns after the driver inputs moved, 6 ns by default, the same window as the driver_settling row (a test holds the two equal). After the eighth store CLK stays low until the next sampling phase. DP0 and DN0 never change.

Conversion bench
----------------

``benches/conversion.sp`` runs five conversions at 1 MS/s on the extracted block and the register, with SMP high for 750 ns of each microsecond, so that the comparator's bias is on for the other 250 ns. The inputs are the centres of codes 8, 125, 247, 127 and 128 at the typical alpha: two near the ends of the range, two either side of mid-scale, and code 125, which takes the most from VREF (see Energy). Before the first sampling phase the register's power-up state holds one side's plates at VREF with the switches off, CLK low and the bias on, and VREF steps down by a tenth and back: the step of TOPP - TOPN over the step of VREF is alpha at the run's corner, cross-coupling included. Nothing but the block touches TOPP and TOPN.

A second analysis in the same deck is the settling reference. ``alterparam`` sets the register's window to 60 ns and the period to 900 ns with SMP high for 250 ns, and the same five inputs are converted again, so that every bit pattern is held for 60 ns before its strobe. Both analyses save the waveforms at the pins, the top plates and the currents of VDD and VREF.

The post script ``benches/conversion.py`` reads the first analysis and checks the register at the pins in every conversion before it prints a code: eight VALID rises, VALID low at each strobe, OUTP and OUTN complementary and resolved at each store, each stored bit equal to OUTP at its store, after decision k exactly DPk or DNk changing in the direction of the stored bit, DP0 and DN0 still, and every window at least the parameter. It makes the same checks on the reference, with its 60 ns window, and requires every bit of every reference conversion to equal the fast one's. Any failure is one line and no figure. It then prints:

======================================  ==============================================================================
Figure                                  Meaning
======================================  ==============================================================================
``alpha``                               step of TOPP - TOPN over the step of VREF before the first sampling phase
``code_N``, ``ideal_N``, ``code_error`` each code, its ideal code floor(128 + Vd / LSB) with LSB = 2 alpha VREF / 256, the largest difference
``window_ns``, ``convert_ns``           the smallest window and the longest conversion
``settling_bitK_lsb``                   the largest settling error at the strobe that decides bit K, over the five conversions
``settling_lsb``                        the largest of them, the settling row's figure
``energy_N_pj``                         energy from VDD and VREF over period N, from SMP's rise to 1 us later
``energy_pj``, ``energy_period``        the largest period, the energy row's figure, and which period it is
``vdd_sampling_pj`` ... ``vref_conversion_pj``  that period's energy from each supply in each phase
``bias_pj``, ``decisions_pj``           that period's VDD energy in the conversion phase, split into the comparator's bias and the rest
======================================  ==============================================================================

Our own row ``conversion_codes`` in ``signoff/sar8.toml`` holds ``code_error`` at 1 code at all five corners. Every LSB_q figure is 0.85 x 2 x VREF / 256 of the run's own VREF, read at the first conversion, so the bench stays right at another supply.

``signoff sim signoff/sar8.toml conversion`` on the extracted block of 2026-12-25, five corners on two cores, with the deck's charge tolerance at 1e-15 C and 5 ns step limits (Cost, below):

=========  =======  ============================  ==========  ========  ================
Corner     alpha    Codes (ideal)                 code_error  Window    Conversion
=========  =======  ============================  ==========  ========  ================
tt         0.9086   8, 125, 247, 127, 128 (same)  0           6.0 ns    187.9 ns
ss_cold    0.9162   9, 125, 246, 127, 128 (same)  0           6.0 ns    187.4 ns
ss_hot     0.9161   9, 125, 246, 127, 128 (same)  0           6.0 ns    198.6 ns
ff_cold    0.8999   7, 125, 248, 127, 128 (same)  0           6.0 ns    178.8 ns
ff_hot     0.8998   7, 125, 248, 127, 128 (same)  0           6.0 ns    190.5 ns
=========  =======  ============================  ==========  ========  ================

The inputs are fixed voltages, so the end codes move with alpha from corner to corner, and every code equals the ideal code of its own corner. alpha stays above the attenuation row's 0.85 at these corners, which the carry bench will measure as its own row.

Settling
--------

The settling error of a strobe is TOPP - TOPN at that strobe in the fast run less TOPP - TOPN at the same strobe of the reference, where the same bits have been held for 60 ns. The same ``signoff sim`` run gave, in LSB_q:

=========  ========  =====  =====  =====  =====  =====  =====  =====  ======
Corner     Row       Bit 7  Bit 6  Bit 5  Bit 4  Bit 3  Bit 2  Bit 1  Bit 0
=========  ========  =====  =====  =====  =====  =====  =====  =====  ======
tt         0.419     0.002  0.419  0.345  0.336  0.219  0.109  0.049  0.019
ss_cold    0.325     0.001  0.325  0.256  0.253  0.199  0.096  0.041  0.014
ss_hot     0.471     0.002  0.471  0.341  0.328  0.196  0.091  0.038  0.013
ff_cold    0.391     0.002  0.391  0.339  0.332  0.253  0.120  0.050  0.016
ff_hot     0.540     0.002  0.540  0.455  0.429  0.246  0.113  0.047  0.015
=========  ========  =====  =====  =====  =====  =====  =====  =====  ======

The row (at most 0.25 LSB_q) is missed at every corner, so it stays on ``signoff/pending``. Every code was right, because the error does not move decisions. At every corner, at each of the 35 strobes that follow a DAC step, the error lies on the side that makes the residue smaller. At tt it is about 2.8 % of the residue for residues up to 8 LSB_q (0.020 LSB_q at 0.63 LSB_q, 0.22 at 8.0), and 0.33 to 0.42 LSB_q for residues of 25 to 68 LSB_q. Bit 6 is the worst because its strobe follows the largest step. The bit-7 column, whose strobe follows no DAC step, shows that both analyses sampled the same difference. The error is not the drivers': the driver_settling row, on the drivers and the array alone, leaves at most 0.016 LSB_q, and the review probe of the block found the same relaxation with the comparator alone on two floating plates, with a time constant of about 12 ns after each reset while the comparator's TAIL node runs down through the input pair (``doc/design_review.rst``, M1). Making the block meet the row is the next piece of work.

With SMP high for 350 ns and a 1 us period in the reference, every error came within 0.001 LSB_q of the table's, bit 7 at 0.001. With SMP high for 100 ns, bit 7 read 0.007 and bit 0 up to 0.026, so the reference's sampling phase was kept at 250 ns.

The bench also writes ``settling.json``, each bit's settling offset V_OS,set of equation (14) as a ``lacis lin`` terms file in LSB of the ideal DAC, for ``lacis diag``. The paper's offset is the shift of a bit's decision level towards the previous decision. A strobe's error counts towards it only at zero residue, because an error that shrinks every residue by a few percent moves no decision. So each strobe's error and held residue are taken with the sign of the previous decision, and the error is interpolated to zero residue between the nearest strobe on either side. In the run above every offset came out at 0.040 LSB or less, the largest at bit 6 at ss_hot. Five conversions do not give strobes on both sides of the decision level for bits 5 and 4 (and bit 3 at the ff corners), so the file leaves those bits out, and the bench says so in a line of its output.

The MSB-driver fault (``tests/faults/driver_msb_eighth.patch``) has a second entry in ``signoff/sar8.toml``, against the settling row.

Energy
------

The energy of a period is the integral of v(VDD) i(VDD) and v(VREF) i(VREF) from SMP's rise to 1 us later. The comparator's bias is the mean VDD current over the last 40 ns before SMP rises again, when the comparator has been in reset for at least 10 ns after its last store and only the bias draws, held over the 250 ns that EN = SMPB keeps it on. The rest of the conversion phase's VDD energy is the decisions. The same ``signoff sim`` run gave, in pJ:

=========  ======  ======  ===========================  ====================  ======  =========  ====================
Corner     Row     Period  Periods 1 to 5               VDD sampling, conv.   Bias    Decisions  VREF sampling, conv.
=========  ======  ======  ===========================  ====================  ======  =========  ====================
tt         57.22   2       53.5, 57.2, 53.0, 56.4, 56.3  0.31, 25.39           9.15    16.24      12.88, 18.65
ss_cold    59.29   2       54.9, 59.3, 54.9, 58.0, 58.0  0.33, 26.30           10.63   15.68      13.58, 19.08
ss_hot     55.39   2       51.5, 55.4, 51.1, 54.1, 54.2  0.28, 22.46           7.15    15.31      13.56, 19.09
ff_cold    61.97   2       57.7, 62.0, 57.8, 60.6, 60.7  0.33, 31.23           13.43   17.79      12.21, 18.20
ff_hot     56.65   2       52.9, 56.6, 52.6, 55.3, 55.5  0.29, 25.98           8.43    17.55      12.18, 18.20
=========  ======  ======  ===========================  ====================  ======  =========  ====================

The row (at most 60 pJ) is missed at ff_cold by 2.0 pJ and stays on ``signoff/pending``. The plan's budget in the Converter section of the architecture sets 4 pJ for the bias and 16 pJ for eight decisions. The decisions take 15.3 to 17.8 pJ, about 2 pJ each, close to their budget. The bias takes 7.2 to 13.4 pJ, because EN = SMPB holds it on for the whole 250 ns conversion phase while the conversion ends after about 190 ns. At ff_cold the bias's 13.4 pJ alone is more than the 2.0 pJ of the miss.

Period 2, code 125 after code 8, is the largest at every corner. ``tools/energy_hand.py`` gives the VREF energy of every period of every code after every other code from the extracted ``cdac8``'s capacitances: the plates reset while the top plates float, the switches then force the top plates to the input, and the conversion switches the plates back one by one against the floating top plates. Code 125 takes the most after any code, 30.99 pJ after code 8, and the earlier four codes' periods at most 30.66 pJ. ``python3 tools/energy_hand.py build/extracted/cdac8.spice --extra-ff 72.6`` (the top plates' 1532.0 fF by AC less the array's 1459.4 fF, to ground) gives for the bench's periods, beside the bench's figures at tt from the five-corner ``signoff sim`` run above:

======  ========  ====  ==================================  ==================================
Period  Previous  Code  VREF sampling, hand / bench at tt   VREF conversion, hand / bench at tt
======  ========  ====  ==================================  ==================================
2       8         125   12.71 / 12.88 pJ                    18.27 / 18.65 pJ
4       247       127   12.43 / 12.60 pJ                    18.14 / 18.51 pJ
5       127       128   12.56 / 12.65 pJ                    18.10 / 18.49 pJ
======  ========  ====  ==================================  ==================================

The first period, from the power-up state and the .ic before it, is not modelled. ``tests/test_conversion_hand.py`` runs one conversion and its reference on the extracted block at tt and holds:

* the VREF energy of the conversion phase (code 8) within 10 % of the hand calculation;
* the VDD energy of the conversion phase within 20 % of the extracted comparator alone, driven by the block's own top-plate voltages and CLK over the same phase, and the bias and the per-decision energy within 30 % of that second simulation's (CLK held low, then clocked), so that a factor of 2 or the two parts swapped fails;
* the reference's TOPP - TOPN at bit 6's strobe within 0.25 LSB_q of the sampled difference plus the MSB plate's step by the capacitances through one pole of the driver's R_on times its load (``tools/driver_hand.py``); the step is about 69 LSB_q.

Cost
----

A run of the conversion bench is 5.04 us of the extracted block for the conversions and 4.54 us for the reference, both with Gear integration, KLU, a charge tolerance of 1e-15 C and a 5 ns step limit. The sign-off runs the bench ten times: five corners in the spec check and five in the MSB-driver fault's settling entry. In the five-corner ``signoff sim`` above (two runs at a time on two cores, other simulations on the remaining cores) a run took 223 to 246 s of one thread.

ngspice's default charge tolerance (chgtol) is 1e-14 C, more than most of the comparator's nodes hold, so its truncation-error control did not see them and only the step limit held the step through a decision. The earlier deck had 0.2 ns for the conversions and 0.4 ns for the reference, and the CI run of commit 967c02f stopped on "Timestep too small" at ff_cold, 2.65 us into the reference, in the last decision of its third conversion. The same deck had run through on our machine, because small floating-point differences between hosts move the time points. ``tools/conversion_steps.py`` runs the reference alone with VDD moved by a few nV from run to run. On the extracted block of the sign-off run of commit b8e961e it gave:

========================  ==========================================  ===================
Deck                      Corners                                     Runs that stopped
========================  ==========================================  ===================
chgtol 1e-14, 1 ns limit  ff_cold, six VDD offsets                    4 of 6
chgtol 1e-14, 1 ns limit  tt, ss_cold, ss_hot, ff_hot                 2 of 4
chgtol 1e-16, 1 ns limit  ff_cold, six VDD offsets                    0 of 6
chgtol 1e-15, 5 ns limit  ff_cold, ff_hot, tt, five VDD offsets each  0 of 15
========================  ==========================================  ===================

Before the script was written, the same reference decks ran with other options on the same extraction. With the 1 ns limit at ff_cold, itl4 at 100, trtol at 3, maxord 2 and Sparse 1.3 in place of KLU each stopped at the same time point as the plain deck, and gmin at 1e-15 within 0.03 ns of it. Runs with reltol at 5e-4 (1 of 6 stopped), gmin at 1e-11 (3 of 6), abstol at 1e-13 (2 of 3 corners) or rshunt at 1e15 Ω (1 of 3 corners) still stopped. The extraction of the later ``signoff sim`` run names the block's nodes differently, and on it the plain deck with the 1 ns limit at ff_cold also stopped in 4 of 6 runs, at other time points (0.72 to 2.19 us). Whether a run stops depends on where its time points fall, which the host and the node order both move. The whole deck at chgtol 1e-15 with 5 ns limits ran through at all five corners, and at ff_cold and tt with VDD moved, eight runs in all, before the ``signoff sim`` above. Against the earlier deck's run with 0.2 ns limits every settling figure came within 0.002 LSB_q, every period's energy within 0.1 pJ and alpha within 0.0004, and every code was the same. The run's time fell by only about 5 %: the 750 ns sampling phases take a tenth of the steps they took, but the decisions take more, each with more Newton iterations.

Without a step limit, or with the trapezoidal rule, some runs of the first deck decided inputs of a few mV the wrong way, so the deck keeps Gear integration. On the extracted block KLU takes about a third of Sparse 1.3's time with the same codes and alpha and the top-plate difference at every strobe within 0.025 mV (four runs of the earlier tt deck side by side, 2026-12-25: Sparse 486 s, KLU 166 s). On the schematic netlist KLU stopped on "Timestep too small" at VINN's branch, at 90 ns with the default charge tolerance and at 0.2 to 3.9 us with 1e-15 C, so the tests, which run the schematic, use Sparse with the default tolerance and a 0.1 ns limit; the sign-off runs only the extracted block, and ``tests/test_conversion_hand.py`` runs the extracted block with the deck's own options.

The clean-clone CI run of commit d712756 (2026-12-26, ``taskset -c 0,1``, nothing else running on the machine) passed in 3349 s, 251 s inside the hour that CI must hold: ``make`` 10 s, the typed commands 19 s, ``signoff run signoff/prims.toml`` 31 s and ``signoff run signoff/sar8.toml`` 3294 s, of which the spec check took 1693 s and the faults check 1600 s, with ``make test`` (643 tests) running beside the sign-off for 1186 s. Two changes of CI's order gave the time back. The tests share the two cores with the sign-off, where before they ran alone for 637 s, and the sign-off's spec check grew by only 405 s with them. The MSB-driver fault's settling entry comes first among the fault entries, so that its five long conversion runs start first and the short offset and weights runs fill both cores at the end, where before the last conversion run ran alone. The same deck's run of commit 8c2c7aa, which had the tests beside the sign-off but the old order of the fault entries, and other simulations on the remaining six cores during its spec check, passed in 4180 s. Before these changes, the clean-clone CI run of commit b8e961e (2026-12-25, ``taskset -c 0,1``, nothing else on those cores) took 3904 s, 304 s over the hour: ``make`` 16 s, ``make test`` 637 s (632 tests), the typed commands 15 s, ``signoff run signoff/prims.toml`` 27 s and ``signoff run signoff/sar8.toml`` 3206 s, of which the spec check took 1288 s and the faults check 1918 s. The run before this bench's reference and fifth conversion took 2664 s. The added time is ten runs of the conversion bench at about 245 s of one thread each instead of five at about 160 s: the reference and the fifth conversion in the spec check, and five runs in the MSB-driver fault's settling entry, which signoff runs although it can catch nothing while the clean block misses the row. The driver_settling bench gave back about 360 s of one thread with its 50 ps step limit. The largest single item is still the offset bench, 360 samples of about 7 s. Two ways to win its time were tried and left out: deciding in a running clock cost 20 to 50 % more a sample (a later form with the search in an XSPICE register, one transient a common mode, took 91.8 s for ten samples at tt on one core against 78.7 s for this bench, 2026-12-26), and a start for the nodes that hang on leakage in reset moved offsets by up to 0.84 mV (37 of 80 figures at ff_hot), because the operating point in reset, with the SR latch near its mid-rail point, depends on the path that finds it.
