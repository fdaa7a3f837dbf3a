unitcap
=======

``unitcap`` is one active cmim unit inside one ring of eight dummy units, on the same site as a unit of the ``cdac8`` matrix (pitch, plate margins and dummy neighbours), so the ``unit_cap`` row measures the unit that the array uses. Its wiring is simpler than an array unit's. In ``cdac8`` each unit also carries TopMetal1 bridges or stubs over its plate margin on both sides, which add about 0.43 fF from bottom to top plate in the array extracted by ``signoff run signoff/sar8.toml`` on 2026-12-24 (see ``doc/cdac8.rst``). ``unitcap`` does not draw them yet.

Each unit is the kit's ``cmim`` PCell (library SG13_dev) with our own TopMetal1 pad over its top plate. The PCell draws TopMetal1 only 1.26 um wide on a 2 x 2 um MIM, under TM1.a (1.64 um), so the generator draws a pad inset 0.04 um from the MIM edge on every unit. The dummies are joined into a ring on Metal5 (bottom plates) and TopMetal1 (top plates), tied together by TopVia1 pairs in the horizontal bridges, and brought out as ``VSS``. The active bottom plate leaves through a Via4 in its plate margin on a 0.3 um Metal4 track in the left channel. The active top plate cannot cross the dummy ring on TopMetal1, so it goes up through a TopVia2 to a 2 um TopMetal2 lead.

Ports
-----

=====  ===========  =================================================
Port   Layer        Net
=====  ===========  =================================================
TOP    TopMetal2    active top plate (the MIM top, TopMetal1 pad)
BOT    Metal4       active bottom plate (Metal5 under the MIM)
VSS    TopMetal1    both plates of every dummy
=====  ===========  =================================================

The cell is 18.0 x 14.4 um. The unit pitch is 6.0 um in x (a 2.2 um Metal4 channel between plates for the bottom-plate tracks) and 4.8 um in y.

Unit size
---------

The plan allows a unit between 2 x 2 um and 3 x 3 um. We chose 2.6 x 2.6 um. The figures below are calculated from the kit's cmim model, not simulated (1.5 fF/um2 of area and 0.04 fF/um of perimeter at cap_typ, area term scaled by 1.1 at cap_wcs and 0.9 at cap_bcs, mismatch sigma 1 %/sqrt(area in um2)).

=========  ===========  ========  =======  ==================  ============================
Side (um)  C typ (fF)   wcs (fF)  sigma    array, 128 units    top-plate load at alpha 0.85
=========  ===========  ========  =======  ==================  ============================
2.0        6.3          6.9       0.50 %   0.81 pF             143 fF
2.6        10.6         11.6      0.38 %   1.35 pF             238 fF
3.0        14.0         15.3      0.33 %   1.79 pF             316 fF
=========  ===========  ========  =======  ==================  ============================

The last column is the largest parasitic on each top plate (comparator input pair, sampling switch and wiring) that still keeps alpha = C_array/C_Total at 0.85 or more. At 2 x 2 um the comparator pair, which is sized for offset drift, and the switch together would have to stay under 143 fF, and the unit sigma of 0.5 % already gives a 95th-percentile worst DNL of 0.19 LSB over 40 samples in the review's budget. At 3 x 3 um the unit reaches 15.3 fF at cap_wcs before extraction, so the ``unit_cap`` row (at most 16 fF) would have under 5 % of room for the lead and fringe. 2.6 x 2.6 um gives 238 fF of room for the comparator and switch, a sigma of 0.38 %, and a unit well inside the row at every corner. The DAC draws about 1.35 pF per side from VREF, which keeps the energy row (60 pJ) far away.

Results
-------

From ``signoff run signoff/prims.toml`` on 2026-12-24 (report in ``build/signoff/prims/report.json``), on the extracted cell:

==========  =========  ======  =======================================
Corner      c_ff (fF)  Limit   Hand calculation, area and perimeter
==========  =========  ======  =======================================
tt          10.78      5..16   10.56
ss_cold     11.79      5..16   11.57
ff_hot      9.77       5..16   9.54
==========  =========  ======  =======================================

The extracted unit is 0.22 fF (2 %) above the hand calculation at every corner, which is the coupling of the Metal4 lead and the TopMetal2 lead to the other plate. ``tests/test_unit_cap_bench.py`` repeats the comparison with ``signoff sim`` on every CI run: the schematic within 0.5 % of the hand figure and the extracted cell between the hand figure and 5 % above it. The same run gives DRC, LVS, PEX and LEF clean, an area of 227.5 um2 and 8.9 fF of wiring capacitance in the whole cell.

The planted fault ``cmim spacing cut`` (``tests/faults/cmim_spacing_cut.patch``) pulls the unit rows 1.7 um closer, so vertical neighbours' MIM plates sit 0.5 um apart. In the same run DRC fails on MIM.b, MIM.e and TM1.b, and the faults check passes.
