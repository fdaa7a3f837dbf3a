Design review
=============

The plan of ``sar8`` was reviewed once before design work began, by readers who had only the requirements and the plan, and a second set of cases was raised later from the plan and the specification. This table keeps every finding with its failing case, how bad it was, what changed, and what covers it now. "Pending" means that the part which will cover the finding is not built yet and stands on ``signoff/pending`` under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - L1
     - One unit missing from the P-side MSB array: switchback uses P weights after MSB = 1 and N weights after MSB = 0, so code 128 is missing, while equation (13) on averaged weights gives DNL = -0.498 and passes.
     - misses dnl
     - ``lacis lin`` also finds every transition level with each side's own weights in a switchback model, and the dnl row uses that result.
     - ``tests/test_lin.py``: with one unit missing from the P-side MSB, the model finds code 128 missing (DNL = -1.000) where (13) on the averaged weights gives -0.498, and both methods agree within 1e-9 LSB on the symmetric cases. ``tests/test_lin_spice.py`` checks the model's levels against an ideal switchback DAC in ngspice within 0.05 LSB. The dnl row reads the model (``benches/weights.sh``).
   * - L2
     - The MSB driver fault leaves no DNL record, so ``lacis diag`` has nothing to name.
     - blocks sign-off
     - The conversion bench writes per-bit settling offsets, ``lacis lin`` turns them into a DNL record, and diag exits 2 on a missing or garbled record.
     - The conversion bench writes each bit's settling offset as a ``lacis lin`` terms file (M5 below); the MSB-driver fault has an entry against the settling row. ``lacis diag`` is pending (``lacis:diag:score``).
   * - L3
     - A half-width input device moves the drift by only 0.08 to 0.10 LSB with a fixed-gate tail.
     - fault may pass
     - A locked ``offset`` row beside ``offset_drift``, and the fault simulated on the schematic before layout. The clocked tail alone was given up, because it missed the drift row (``doc/comparator.rst``), and the chosen tail limits its current.
     - The fault entries in ``signoff/sar8.toml``: in ``signoff run signoff/sar8.toml`` on 2026-12-25 the offset row caught the fault at 4.39 to 5.08 LSB on all 120 samples, and the drift row at 0.153 LSB on one sample of 120 (ff_hot, sample 1). On the schematic the drift under the fault stayed at 0.9 to 1.2 mV (``tools/comparator_study``).
   * - L4
     - Top-plate parasitics narrow the input LSB (0.909 of ideal at 10 %), so figures in the ideal LSB were optimistic.
     - optimistic margins
     - Figures are quoted in LSB_q = 0.85 x 2 x VREF / 256 and the locked ``attenuation`` row holds alpha >= 0.85. The unit size was chosen to leave 238 fF of top-plate load at alpha = 0.85 (see unitcap.rst).
     - Pending (``sar8:spec:attenuation``): alpha against C_array/C_Total by hand at one corner.
   * - L5
     - A bisection always returns a number and a wrong bit pattern still settles, so a stuck comparator passes.
     - binding rows pass falsely
     - The offset bench checks that the comparator decides both ways before bisecting, and the conversion bench checks its codes against its inputs, else no figure.
     - ``tests/test_comparator_benches.py``: a comparator patched so that both input gates take VINN fails the offset and noise benches with one line and no figure. The conversion half is pending (``sar8:spec:settling``).
   * - O1
     - A primitives configuration with no spec row ends in an error, so ``prims:*`` could never close.
     - blocks sign-off
     - Locked rows unit_cap, switch_ron and mirror_ratio, each with a bench.
     - ``unit_cap`` met at tt, ss_cold and ff_hot in ``signoff run signoff/prims.toml``, and compared with the hand calculation in ``tests/test_unit_cap_bench.py``. switch_ron (1.03 kOhm worst, at ss_cold) and mirror_ratio met at all three corners in the same run on 2026-12-24, compared with hand calculations in ``tests/test_prim_benches.py``; the primitives configuration ends in SIGNOFF PASS.
   * - O2
     - Same case as L2.
     - blocks sign-off
     - Same fix as L2.
     - Pending, as L2.
   * - O3
     - A missing unit planted in the placement record reaches both layout and ``lacis net``, so LVS matches 63 against 63.
     - blocks sign-off
     - The fault is planted in the GDS writer after the record, with one entry for lvs and one for spec:dnl.
     - The lvs half is built: ``tests/faults/cdac_msb_unit_missing.patch`` makes the GDS writer of ``lacis tile cdac`` leave out the cmim of one P-side MSB unit that the record holds, and ``lacis net`` still lists 64. In ``signoff run signoff/sar8.toml`` on 2026-12-24 the faults check passed, caught by lvs:cdac8 (MSB area 425.88 um2 in the layout against 432.64 in the schematic, 63 against 64 units). ``tests/test_cdac.py`` applies the patch to a copy and counts 323 MIM shapes against 64 MSB units in the record. The spec:dnl half is built as a second entry with the same patch: in ``signoff run signoff/sar8.toml`` on 2026-12-25 it was caught by spec:dnl at 0.94 to 1.11 LSB over all 120 runs (40 mismatch seeds at three corners).
   * - O4
     - Carry compared absolute levels with weights measured with the top plates held, off by about 6.4 LSB at alpha = 0.90.
     - carry row fails
     - The carry bench measures C_Total in situ and predicts absolute levels with it.
     - Pending (``sar8:spec:carry``, ``sar8:spec:attenuation``).
   * - O5
     - The sign-off run as first described needed about 49 minutes of one thread before DRC, LVS and faults.
     - breaks the CI hour
     - Each bench has a budget from a probe of the extracted sar8, and the FFT is a stretch row at tt.
     - ``.ci/run`` prints its own wall time and each sign-off run's. The sar8 benches are pending.
   * - B1
     - One 1 us conversion took 38 s to 131 s on a sar8-like netlist, so carry by bisection and a long FFT pass the hour.
     - blocks sign-off
     - Budgets in simulated time for each bench, carry from the residue at the deciding strobe, a 16-point FFT at tt.
     - As O5.
   * - B2
     - At a 40 ns settling window the MSB driver at one eighth of its width still settles, so the fault passes.
     - faults check fails
     - Self-timed bit cycles with a settling window of about 6 ns, drivers sized with twice the margin on the row.
     - Pending (``sar8:lvs:driver``, ``sar8:spec:settling``).
   * - B3
     - With a fixed-gate tail the half-width input device moves the drift by 0.039 LSB.
     - faults check fails
     - Pair, unit size and attenuation chosen together. The tail limits its current, because the clocked tail alone missed the drift row; that also narrows what the fault does to the drift.
     - As L3.
   * - B4
     - Same physics as L4.
     - optimistic margins
     - Same fix as L4.
     - As L4.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - The dnl and inl rows use cdac8's weights alone, so 8.3 fF of sar8 routing between one bit net and a top-plate lead (DNL -0.6 at code 128) passes every row.
     - misses 0.5 LSB
     - The carry bench runs ``lacis lin`` on all the weights it measures in sar8, with the dnl row's mismatch added, and prints no figure past 0.5 LSB of DNL or INL.
     - Pending (``sar8:spec:carry``).
   * - 2
     - Carry reads the top-plate residue, so a comparator memory error of 0.37 LSB near the 63/64 level goes unseen.
     - misses carry
     - At each carry level the bench also converts 0.1 LSB below and above the predicted level and prints no figure unless the codes fall on the right sides.
     - Pending (``sar8:spec:carry``).
   * - 3
     - A P-side bit also couples to the N top plate, so the differential step is own-side minus other-side capacitance. 0.58 unit of extra coupling on the 32-unit bit gives DNL +0.58 while the report says 32 units.
     - misses dnl
     - ``lacis weights`` measures the current into both top plates for each driven net and uses the difference as the weight, in weights and in carry.
     - ``tests/test_review_cases.py`` shows the step on an ideal network (0.2455 V for 1 V, not 0.25). ``tests/test_weights.py`` gives 4.2 fF for a 10 fF bit with 5.8 fF to the other top plate, in simulation and in the static parse. The weights bench of cdac8 uses the difference (``sar8:spec:dnl`` met). The carry bench is pending (``sar8:spec:carry``).
   * - 4
     - The comparator has no valid output. Valid derived from the raw latch nodes rises before the SR latch flips, so a fast register can store the old bit.
     - wrong codes
     - ``comparator`` and ``sar8`` get a VALID pin that rises only after the SR outputs settle and falls at reset, and the SAR model uses sar8's pins only.
     - The comparator's VALID is the OAI22 of its latch nodes and SR outputs (``doc/comparator.rst``). Our own row ``valid_order`` measured 142 to 251 ps from the later SR output at 90 % to VALID at mid-supply over the five corners on the extracted cell, and ``tests/test_valid_order.py`` finds the margin negative when VALID is taken from the raw decision. The sar8 half is pending.
   * - 5
     - The input reaches the top plate unattenuated, so the level is input minus residue. Extrapolating with alpha turns a true 0.15 LSB error into 0.09 LSB.
     - misses carry
     - Each level is the differential input minus the differential residue, with a slope of 1. alpha enters only the predicted DAC steps.
     - ``tests/test_review_cases.py`` shows slope 1.000 for the input and alpha = 0.870 for the DAC step on an ideal network. The bench is pending (``sar8:spec:carry``).

Third review: the assembled block
---------------------------------

Before the block was drawn, a reader who had only the plan, the assembly's requirement and our intended build (ports, switches, comparator wiring, register timing, conversion bench) worked failing cases through them, by hand calculation. The one change to the plan that it weighed is the comparator's bias enable. The bias reference draws about 10 uA whenever it is on, 33 pJ for each microsecond, so it cannot stay on through the whole period against the 60 pJ energy row. We had first proposed an EN port driven by the register. The reader found that tying EN to SMPB inside the block does the same job with no new port and no bench-chosen waveform. With 750 ns of sampling the bias is on for 250 ns a conversion, about 8 pJ. We took that.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - A register that switches the wrong side after decision 1 moves every code by at most 1, so a code_error row of 1 code passes. Inputs at codes 8, 127, 128 and 247 also show 0 after a wrong switch at decision 2.
     - row passes falsely
     - The conversion bench checks the register at the pins in every conversion: eight VALID rises, exactly DPk or DNk changing after decision k in the direction of the stored bit, DP0 and DN0 never changing.
     - ``tests/test_conversion.py`` with wrong-side registers after decision 7 (code_error) and after decision 1 (the pin check's line).
   * - R2
     - The ideal code needs alpha. A 1.2 % error in alpha moves a code near the ends by 1.5, and the tt alpha at the cap corners is off by 1.1 to 1.3 %. Round instead of floor costs half a code.
     - wrong codes
     - alpha is measured in each run from the same netlist, in the state in which the DAC steps happen, and printed. The ideal code is floor(128 + Vd / LSB). Inputs sit about 8 codes from the ends, where clipping cannot hide a gain error.
     - ``tests/test_conversion.py`` on the ideal-code function; the bench prints alpha at every corner.
   * - R3
     - A first strobe that overlaps the end of sampling kicks the conducting side's plate by 2.4 to 4.8 LSB, and the input refills part of it.
     - wrong codes
     - The first strobe waits a fixed 100 ns after SMP falls, longer than the bias takes to settle at its slowest corner (ss_hot, 85.9 ns to within 1 mV) and far longer than the sampling edges.
     - The register's first-strobe delay (``benches/sar_register``); ``doc/sar8.rst`` gives the bias settling it rests on.
   * - R4
     - A register that stores OUTP on the same step as VALID can store the stale decision or an unknown bit.
     - wrong codes
     - The store clock is delayed after VALID, and OUTP and OUTN must be complementary and resolved at the store.
     - The conversion bench's checks; ``tests/test_conversion.py``.
   * - R5
     - With default bridge and flip-flop delays the drivers move 2 to 3 ns after VALID, so a 6 ns window counted from VALID leaves the plates only 4.7 ns.
     - settling margin lost
     - Every register delay is explicit, and the window runs from the DP/DN edge at the pins to the next CLK edge. The bench prints the smallest window it measured and fails below the parameter, which equals driver_settling's window.
     - The conversion bench (``window_ns``); ``tests/test_conversion.py`` checks the two windows are equal.
   * - R6
     - Sampling-switch charge injection is signal-dependent at the ends of the range, up to 0.7 LSB without the dummies.
     - wrong codes at the ends
     - The switches keep their half-size dummies and SMP and SMPB come from one source with equal edges. The codes near the ends carry it in code_error.
     - The conversion bench at all five corners. A separate hold-pedestal run is not done yet.
   * - R7
     - Comparator kickback onto the floating top plates and a bias state at the first strobe unlike the later ones give an offset that the offset bench, driven from sources, cannot see.
     - offset hidden
     - The conversion bench converts on floating plates, so its codes carry it; the settling bench of the block will compare each strobe's residue with the same pattern held long.
     - The conversion bench's codes, and its settling figure, which compares each strobe's residue with the same pattern held long (M1 below).
   * - R8
     - A bench-chosen EN waveform sets both the energy figure and the bias state at the first decisions.
     - row passes falsely
     - EN is SMPB inside the block, so every bench drives it the same way, and the first strobe waits for the bias.
     - The block's schematic (``schematics/make_sar8.py``).
   * - R9
     - A stuck comparator can stall the conversion instead of giving wrong codes, and a test that only asks for a failure passes on a broken netlist.
     - test passes for the wrong reason
     - Each patched copy's test asserts its own failure line or figure, for outputs stuck high and stuck low.
     - ``tests/test_conversion.py``.
   * - R10
     - Anything that loads TOPP or TOPN in a bench changes alpha: 10 fF is about one code at the ends.
     - bench artefact
     - Benches probe the top plates by voltage only.
     - The conversion deck.

Settling and energy measured
----------------------------

These cases came with the measurement of the settling and energy rows on the extracted block, from a review probe of the first assembled block and from the bench's own first runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - M1
     - The top plates relax for about 12 ns after every comparator reset, so a strobe 6 ns after a DAC step sees a difference 2 to 3.7 % short of the settled one. The error always shrinks the residue, so no code is wrong, and a bench that checks codes alone never shows it.
     - misses settling
     - The conversion bench compares TOPP - TOPN at every strobe with the same bit pattern held for 60 ns, in a second analysis of the same deck, and prints each bit's worst error. The block is not changed in this step.
     - The settling row at five corners (``signoff/pending``, ``sar8:spec:settling``, 0.33 to 0.54 LSB_q in the runs of ``doc/sar8.rst``).
   * - M2
     - A reference that decided other bits holds other patterns, so its difference from the fast run is not a settling error.
     - row passes falsely
     - The post script compares the two runs' bits in every conversion and gives no figure if any differs.
     - ``tests/test_conversion.py``: a reference with two periods swapped, and a reference record with one bit flipped.
   * - M3
     - driver_settling divided by the LSB_q of 3.3 V and held the top plates at 1.65 V at every supply, so at the 3.0 V crossing its figure came out about 10 % low.
     - optimistic at a crossing
     - Every bench that prints in LSB_q takes 0.85 x 2 x VREF / 256 of its own run, and driver_settling starts the top plates at VREF/2.
     - ``tests/test_driver_bench.py`` at 3.0 V on a behavioural driver, and ``tests/test_conversion.py`` with VREF at 3.0 V.
   * - M4
     - The four conversions (codes 8, 247, 127, 128) never hold the period that takes the most from VREF, so the energy row could pass on a bench that skips it. By hand from the extracted capacitances, code 125 takes 30.99 pJ from VREF after any code, and the four codes' periods at most 30.66 pJ.
     - row passes falsely
     - A fifth conversion, code 125 after code 8. ``tools/energy_hand.py`` searched every pair of a previous code and a code.
     - The bench's period 2 is the largest at every corner (``doc/sar8.rst``, Energy); ``tests/test_conversion_hand.py`` holds the hand calculation's conversion energy within 10 %.
   * - M5
     - A settling term taken from an error that only scales the residue would make ``lacis lin`` and ``lacis diag`` see settling peaks on a block whose decisions it does not move.
     - wrong diagnosis
     - The terms file gives each bit's error at zero residue, oriented towards the previous decision and interpolated between the nearest strobes either side. A bit whose strobes all fall on one side is left out, and the bench says which.
     - ``tests/test_conversion.py`` on a pure 3 % shrink (no term), a shift towards either previous decision, and the nearest strobes.
   * - M6
     - The reference with steps up to 1 ns stopped on "Timestep too small" at three corners, at a decision after a long window.
     - no figure
     - The reference's steps are held to 0.4 ns, which ran through at all five corners on the clean block and under the MSB-driver fault, with every settling figure within 0.0003 LSB_q of a 0.2 ns reference.
     - The conversion bench at five corners in the sign-off run, and in its fault entry.
   * - M7
     - The CI run of commit 967c02f stopped on "Timestep too small" at ff_cold, 2.65 us into the 0.4 ns reference, in a decision, although the same deck had run through here. The time points move with the host and with the order of the extracted netlist's nodes, and ngspice's default charge tolerance of 1e-14 C is more than most of the comparator's nodes hold, so only the step limit held the step through a decision.
     - no figure, CI fails
     - A charge tolerance of 1e-15 C in the deck, so that the truncation error of those nodes sets the step, and 5 ns limits in both analyses. Figures moved by at most 0.002 LSB_q and 0.1 pJ.
     - ``tools/conversion_steps.py`` on reference runs with VDD moved by a few nV (``doc/sar8.rst``, Cost); the conversion bench at five corners in every sign-off run and in its fault entry.
