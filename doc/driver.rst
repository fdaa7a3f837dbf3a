Bottom-plate drivers
====================

``driver`` holds the sixteen bottom-plate drivers of ``sar8``, one inverter between VREF and VSS for each bottom-plate net of ``cdac8``. Each inverter sits under its plate's pin, so the block joins each pair with one straight vertical wire. The SAR register drives the inputs with 0 / 3.3 V logic, and a plate is the inverse of its input.

In a conversion the plates move in one direction only. The 64-unit plates (BP7, BN7) are sampled at VREF and the higher side's falls once, so their NMOS sets the time. The plates of bits 6 to 1 are sampled at ground and the lower side's next plate rises after each decision, so their PMOS sets the time. Bit 0 never switches. The other device of each inverter only holds its plate, but that matters as much: half of each plate's load is wiring, much of it to the other plates, and a plate that is poorly held rides on its neighbours' steps.

Ports
-----

===================  =========  =====================================================
Port                 Direction  Function
===================  =========  =====================================================
DP7 to DP0           in         register outputs for the P side, BPk = not DPk
DN7 to DN0           in         register outputs for the N side, BNk = not DNk
BP7 to BP0           out        bottom plates of the TOPP array (cdac8's pins)
BN7 to BN0           out        bottom plates of the TOPN array
VREF                 inout      reference, the PMOS sources and their NWell
VSS                  inout      ground, the NMOS sources and the substrate
===================  =========  =====================================================

There is no VDD pin, because no stage needs one.

Sizes
-----

Every device is a 3.3 V thick-oxide transistor at the kit's least length, and every finger is its own instance in the schematic (``schematics/driver.sch``, written by ``schematics/make_driver.py`` from ``lacis/devices.py`` and netlisted by ``make gds``).

=======  ========  ==================  ==================  ===============================
Group    Bits      NMOS (fingers x W)  PMOS (fingers x W)  Sets the time by
=======  ========  ==================  ==================  ===============================
msb      7         8 x 0.40 um         8 x 1.20 um         NMOS, falling
b6       6         4 x 0.60 um         4 x 1.90 um         PMOS, rising
b5       5         4 x 0.40 um         4 x 1.20 um         PMOS, rising
b4       4         4 x 0.40 um         2 x 1.60 um         PMOS, rising
low      3 to 0    2 x 0.40 um         1 x 1.50 um         PMOS, rising (bit 0 holds only)
=======  ========  ==================  ==================  ===============================

The sizes come from a study on the extracted ``cdac8`` with all sixteen inverters in place (``tools/driver_study``, runs of 2026-12-25, tabled in its README). The first guess took the NMOS of the MSB and the PMOS of bit 6 from single-step estimates with ideal holds on the other plates, and missed the window by up to 0.49 LSB_q, mostly on bits 5 and 4. Their plates couple more to the other side's plates than to their own units, so their NMOS must hold them against the MSB's fall. With those holds fixed, the MSB plate itself was still 8 mV above ground at the end of the window with a 2.4 um NMOS, and the 3.2 um NMOS removed that. The chosen set keeps about six times the margin of our driver_settling row at ss_hot on the schematic (0.020 LSB_q) and no more. The MSB devices are eight fingers each, so that the planted fault can keep one.

Hand calculation
----------------

A plate sees its own units in series with the rest of its top plate, since the top plate floats during the bit cycles, plus everything else on the plate: its wiring to ground and to the other plates, which their drivers hold. The on-resistance is that of the moving device in deep triode at full gate drive, from a square-law fit of its drain current at 1 mV and gate voltages of 2.9 and 3.3 V at tt. ``tools/driver_hand.py`` does both from the extracted ``cdac8`` (cmim by the kit's area and perimeter terms at cap_typ, wiring from the netlist's capacitors). The table is its output for the P side on ``build/extracted/cdac8.spice`` of 2026-12-25. The bench column is the tail time constant at tt, from the time the differential top-plate error takes to fall from 2 to 0.25 LSB_q, in ``signoff sim signoff/sar8.toml driver_settling --corner tt`` on the extracted driver and array of the same day, with the deck's 50 ps step limit.

====  ==============  =========  ========  ==========  =============  =========  ============  =============
Bit   Device          R_on (Ω)   Own (fF)  Top (fF)    Rest of plate  Load (fF)  tau, hand     tau, bench
====  ==============  =========  ========  ==========  =============  =========  ============  =============
7     NMOS 8 x 0.40   463        702.8     1459.4      446.1 fF       810.4      0.375 ns      0.394 ns
6     PMOS 4 x 1.90   580        351.8     1459.4      389.5 fF       656.5      0.381 ns      0.298 ns
5     PMOS 4 x 1.20   899        176.0     1459.4      340.0 fF       494.8      0.445 ns      0.423 ns
4     PMOS 2 x 1.60   1366       88.1      1459.4      223.3 fF       306.1      0.418 ns      0.422 ns
====  ==============  =========  ========  ==========  =============  =========  ============  =============

Hand and bench agree within 5 % on bits 7, 5 and 4, and within 22 % on bit 6, whose tail also carries the recovery of the plates that its step kicked. ``tests/test_driver_bench.py`` holds the four within 30 % on every run, which catches a factor of 2 in either term. The wiring is not a detail: the MSB plate's own 702.8 fF in series with the other 756.6 fF of TOPP is 364.4 fF, and the load is 2.2 times that once the 446.1 fF of wiring is counted. A fit near threshold (gate voltages of 1.2 and 1.6 V) gives an on-resistance about 25 % lower, because mobility falls at full gate drive.

With a single pole, the MSB step of 72 LSB_q (1.58 V on the top plates) decays to exp(-6 / 0.375) x 72 = 8 x 10^-6 LSB_q in the 6 ns window at tt. The bench finds 3 x 10^-4 LSB_q, still negligible. What is left comes from the plates that the step kicked, which recover through their own drivers.

Energy
------

The same script switches the extracted capacitances with ideal drivers through the P side's seven steps of a code-128 conversion (BP7 falls, then BP6 to BP1 rise), keeping the top plates' charge, and adds up the charge that every plate on VREF takes from it. That gives 17.99 pJ. The bench integrates the current of its VREF source over the same steps and prints 18.43 pJ at tt on the extracted cells (17.97 to 18.88 pJ over the five corners, in the runs tabled under Bench), 2.4 % more, which is the drivers' own drain capacitance and the short crowbar current at each edge. ``tests/test_driver_bench.py`` holds the bench within 15 % of the hand figure. With the comparator's 36 pJ or so, the block's energy row of 60 pJ keeps about 5 pJ for the sampling switches, the register's loads and the references.

Layout
------

``lacis cell driver --cdac CDAC8.lef`` (``lacis/cells/driver.py``) reads the array's LEF and draws the cell with the same width and left edge as ``cdac8``, 108.00 x 11.58 um. The NMOS rows lie in a ptap ring tied to VSS at the bottom, the PMOS rows in an ntap ring tied to VREF above them, 0.9 um apart, with thick oxide over both bands. Each device is its own diffusion row (the widths differ between groups), with the supply columns at the row ends and only drains inside.

Each inverter is placed by its output line, as close to its pin's x as the neighbours allow. BP7, BP6, BP3, BP2, BN3, BN6 and BN7 sit exactly under their pins. The pins of bits 0, 1, 4 and 5 come in close pairs, so those inverters spread out by up to 2.6 um, and their outputs jog on Metal4 just under the top edge. Every output is one 0.2 um Metal4 line from the NMOS and PMOS drains up to a pin with exactly the x span of cdac8's pin of that name. Below the jog line no two outputs come within 2.77 um, and the extraction adds 1.1 to 3.2 fF to each plate (27.4 fF for all sixteen). Inputs come in on Metal3 from pins on the bottom edge, and four Metal2 straps across the cell (two VREF, two VSS, over the rings' long sides) are the supply pins.

The generator refuses, with one line, a missing or unreadable LEF, one with other than one macro or without SIZE, and one that lacks any of the sixteen bottom-plate pins or has one off Metal4 at the bottom edge.

The cell is clean in drc, lvs, pex and lef in ``signoff run signoff/sar8.toml``, and in our own ring and rules checks (two closed rings, LU.b at most 1.27 um from a tie). ``views/driver.lef`` and ``views/driver.spice`` are committed, and the rebuilt check compares them with each build.

Bench
-----

``benches/driver_settling.sp`` (written by ``benches/make_driver_settling.py``) puts the extracted driver on the extracted array, with the top plates floating at VREF/2 of the run, their sampled level. The P side steps first, in the order of a code-128 conversion: BP7 falls, then BP6 to BP1 rise, each 25 ns after the last with 0.1 ns input edges. The N side then does the same. For each step the bench prints the differential top-plate voltage at the end of the 6 ns window (from the input edge's middle) against its value at the end of the slot, in LSB_q, then ``settling_lsb``, the largest of the fourteen, and the energy from VREF over the P side's steps. It first checks that every driven plate reached its rail by the end of its slot, and otherwise prints one line for each plate that did not and no figure. Our own row ``driver_settling`` in ``signoff/sar8.toml`` holds the largest at 0.125 LSB_q at all five corners, twice the margin of the block's settling row.

VREF is the deck's ``{vdd}``, so a run at another supply moves both the top plates and the unit with it. LSB_q is 0.85 x 2 x VREF / 256 of the run's own VREF, taken from the reference source at the start of the transient: 21.9 mV at 3.3 V and 19.9 mV at 3.0 V. The deck used to hold the top plates at 1.65 V and divide by the 3.3 V figure at any supply.

``signoff sim signoff/sar8.toml driver_settling --corner C`` for each corner in turn, on one core, on the extracted cells of 2026-12-25:

========  ================  ============  ===========
Corner    Settling (LSB_q)  Largest step  Energy (pJ)
========  ================  ============  ===========
tt        0.00059           BN3           18.43
ss_cold   0.0053            BN5           18.88
ss_hot    0.0158            BP7           18.88
ff_cold   0.00005           BN7           17.97
ff_hot    0.0013            BN7           17.98
========  ================  ============  ===========

At ss_hot the next largest steps are BN5 (0.0155), BN3 (0.0145) and BN4 (0.0111 LSB_q). The bench's measured voltages keep seven significant digits, so a top-plate difference of a volt or more is resolved to 1 uV, 0.00005 LSB_q. The ff_cold figure says only that every step settled to within about that, and its largest step carries no meaning. ``signoff sim`` with the earlier deck (10 ps step limit, 3.3 V written in) gave 0.00059, 0.0053, 0.0159, 0.00001 and 0.0013 LSB_q at the same corners on the same day.

The array is extracted with capacitance only in this row, as for its weights. Its bottom-plate tracks also have resistance, tens of ohms a piece on the MSB's Metal4 tracks, against 463 Ω of the MSB's NMOS. We ran the bench once by hand on the schematic driver and an rc extraction of ``cdac8`` (``parasitics = "rc"`` in a copy of the configuration, 2026-12-25): the largest error at ss_hot went from 0.016 to 0.021 LSB_q, and the MSB's tail time constant at tt from 0.395 to 0.426 ns, while each run took twice as long (80 s, with the earlier 10 ps step limit). The row keeps its margin either way, and the block, where the drivers and the array work together in a conversion, is extracted with resistance (``doc/sar8.rst``).

Cost
----

The deck holds ngspice's step to 50 ps. The earlier 10 ps limit held every time step of the 352 ns run that short, although only the few nanoseconds after each edge need it. We ran this bench's deck as ``signoff sim`` writes it for each corner straight in ngspice with other limits, one thread on one core, while other simulations used the machine's other cores (2026-12-25). Each change below is the largest over the fourteen steps' errors or the eight time constants, against the 10 ps run of the same corner:

=============  ===========  ================  ===================  ====================
Step limit     Corners      Wall time a run   Change of an error   Change of a tau
=============  ===========  ================  ===================  ====================
10 ps          all five     36 to 49 s        (reference)          (reference)
20 ps          tt           27 s              0.00005 LSB_q        0.02 %
50 ps          all five     8 to 10 s         0.00005 LSB_q        0.52 %
100 ps         all five     4 to 7 s          0.00014 LSB_q        0.89 %
200 ps         tt           2.5 s             0.00003 LSB_q        2.5 %
1 ns           tt           1.3 s             0.00035 LSB_q        18 %
=============  ===========  ================  ===================  ====================

The 50 ps limit keeps the time constants well inside 1 %, and its energy is within 0.02 % of the 10 ps run. The 100 ps limit also met 1 %, but with little to spare. Two more runs of each at tt and ss_hot, one after the other, took 40 s each with 10 ps, and 9 s (tt) and 8 s (ss_hot) with 50 ps, and printed the same figures as the first runs. ``signoff sim`` itself took 37 to 41 s a corner with the earlier deck and 10 to 16 s with this one, including its own set-up. The spec check and the MSB fault entry run the bench ten times. With the faulted runs of the next section (27 to 30 s with 10 ps, 6 to 6.5 s with 50 ps), the ten runs come to about 75 s of ngspice on one thread, from about 350 s.

Planted fault
-------------

``tests/faults/driver_msb_eighth.patch`` keeps one finger of the eight of both MSB drivers' NMOS and PMOS, in ``lacis/devices.py``, from which make writes both the layout and the schematic, so LVS still matches. Its entry in ``signoff/sar8.toml`` fails the driver_settling row. In ``signoff run signoff/sar8.toml`` of 2026-12-25 (before the block was drawn) the faulted MSB steps were still far from their final value at the end of the window:

========  ==============  ==============
Corner    BP7 (LSB_q)     BN7 (LSB_q)
========  ==============  ==============
tt        39.2            39.7
ss_cold   42.4            42.6
ff_cold   29.3            30.0
ff_hot    36.5            37.2
ss_hot    no figure       no figure
========  ==============  ==============

At ss_hot the faulted plates were still 66 and 71 mV from ground at the end of their 25 ns slot, so the bench refused the run (BN7 past its 2 % limit) and printed no figure, which fails the row as well. The catch does not hang on that corner: the other four give 29 to 43 LSB_q against the row's 0.125.

That run used the earlier deck. For the 50 ps limit we took seven of the eight finger instances of each MSB device out of the extracted driver's netlist, in a copy of each corner's ``signoff sim`` folder, and ran the deck with both limits (2026-12-25). The wiring stays as drawn for eight fingers, so this stands in for the fault's own layout and is not it. The two limits gave the same outcome at every corner:

========  ===============  ===============  ===============  ===============
Corner    BP7, 10 ps       BP7, 50 ps       BN7, 10 ps       BN7, 50 ps
========  ===============  ===============  ===============  ===============
tt        39.38            39.37            39.81            39.80
ss_cold   42.57            42.56            42.70            42.70
ss_hot    no figure        no figure        no figure        no figure
ff_cold   29.50            29.49            30.20            30.20
ff_hot    36.65            36.64            37.37            37.37
========  ===============  ===============  ===============  ===============

At ss_hot BP7 ended its slot 67.1 mV and BN7 71.7 mV above ground with either limit, both past the 66 mV of the 2 % limit, so the bench refused the run.

Tests
-----

``tests/test_driver_schematic.py`` checks that the schematic and the symbol are what their scripts write, that every plate is an inverter of its group's size with one instance a finger, and that the MSB devices have eight fingers. ``tests/test_driver_layout.py`` checks the drawn gates against the schematic, the pins against cdac8's LEF, and the refusals of bad LEFs. ``tests/test_driver_bench.py`` runs the bench at tt on the schematic driver and the extracted array: the time constants and the energy against the hand calculation, a weak MSB driver on either side (``tests/cases/driver_weak_msb_p.patch`` and ``_n``) giving that side's MSB step as the largest, and an MSB driver whose NMOS gate is tied to VSS giving one line and no figure. One test runs the deck at 3.0 V (a ``.param vdd=3.0`` after the header's) on the behavioural driver of ``tests/cases/driver_rails.spice`` with 2 kΩ on BP7, so that the MSB step is still about 2 LSB_q off at the end of the window. It requires the top plates at 1.5 V and each step's printed error equal to the measured top-plate error over 0.85 x 2 x 3.0 / 256 V. The earlier deck fails it on the top plates, and the new deck with only the 3.3 V LSB_q put back fails it on the MSB step (1.805 against 1.986 LSB_q). The test takes about 1 s.
