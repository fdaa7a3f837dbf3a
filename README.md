# lacis

lacis draws layout primitives and compiles capacitor arrays for 3.3 V charge-redistribution converters on IHP SG13G2. Every layout comes from a generator in Python, every schematic netlist from the same record as its layout, and every cell is checked by the machine's `signoff` command in CI.

Its first block is `sar8`, the analog core of an 8-bit differential top-plate-sampled SAR ADC at 1 MS/s: a common-centroid cmim DAC, 3.3 V bottom-plate drivers, sampling switches and a StrongARM comparator, with a linearity engine built on "Analysis of Nonideal Behaviors Based on INL/DNL Plots for SAR ADCs" (Huang, Ting and Chang) and a diagnosis step that names the dominant error from a DNL record.

## State

| Cell | Status | Notes |
|---|---|---|
| `unitcap` | drawn, clean in DRC, LVS, PEX and LEF; `unit_cap` row met at tt, ss_cold and ff_hot | [doc/unitcap.rst](doc/unitcap.rst) |
| `pair`, `mirror`, `switch`, `ring` | drawn by `lacis prim`, clean in DRC, LVS, PEX and LEF; `switch_ron` and `mirror_ratio` met at tt, ss_cold and ff_hot; `signoff run signoff/prims.toml` ends in SIGNOFF PASS | [doc/primitives.rst](doc/primitives.rst) |
| `cdac8` | compiled by `lacis tile cdac`, clean in DRC, LVS, PEX and LEF; `dnl` and `inl` met over 40 mismatch samples at tt, ss_cold and ff_hot; its missing-unit fault fails LVS and the dnl row | [doc/cdac8.rst](doc/cdac8.rst), [doc/linearity.rst](doc/linearity.rst) |
| `comparator` | xschem schematic, layout drawn by `lacis cell comparator`, clean in DRC, LVS, PEX and LEF; `noise`, `noise_check`, `offset_drift` and `offset` rows and our own `valid_order` row on the extracted cell | [doc/comparator.rst](doc/comparator.rst) |
| `driver` | xschem schematic, layout drawn by `lacis cell driver` under cdac8's pins, clean in DRC, LVS, PEX and LEF; our own `driver_settling` row on the extracted driver and array at all five corners; its MSB fault fails that row | [doc/driver.rst](doc/driver.rst) |
| `sar8` | xschem schematic of the cells, layout drawn by `lacis cell sar8`, clean in DRC, LVS, PEX (rc) and LEF; converts through its pins with the SAR register model, our own `conversion_codes` and `topplate_balance` rows at all five corners; the settling and energy rows are measured at all five corners and missed (settling 0.33 to 0.54 LSB_q against 0.25, energy 62.0 pJ against 60 at ff_cold), and the carry and attenuation rows are pending | [doc/sar8.rst](doc/sar8.rst) |
| command line | the plan's list works as typed, and a typed command never reaches the cells that `make` builds and `signoff` judges; `make mc` runs the Monte Carlo rows; `lacis diag` is not built yet | [Command line](#command-line) |

Every open item is in `signoff/pending`, which CI prints: a row for each figure and check that fails, and a comment line for each cell that is not drawn yet (such cells are listed without a layout, so that the checks note them). The design review of the plan and its follow-up cases are tabled in [doc/design_review.rst](doc/design_review.rst).

## Set-up

With the tools below on PATH and `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`, from a clone:

```sh
make        # installs lacis and its Python packages where they are missing, then builds every cell into build/cells/
make test   # our own checks on every cell, then the tests
```

`make` installs with `python3 -m pip install -e ".[test]"` only when the interpreter lacks lacis (this copy of it) or one of its packages, so a second `make` needs no network. Set `PYTHON=` to use another interpreter, such as a virtual environment's. `.ci/run` does it from a clean clone, as CI does, with the same two commands, and runs `make test` beside `signoff run` whole on both configurations, printing the tests' log after sign-off.

| Target | Does |
|---|---|
| `make gds` | builds every cell that `signoff` judges into `build/cells/CELL/` (the default of `make`, with `install`) |
| `make lvs`, `make pex` | those checks of `signoff` alone, on both configurations; `make pex` also leaves each cell's extracted netlist as `build/CELL.ext.spice` |
| `make mc` | the Monte Carlo rows of `signoff/sar8.toml` (its rows with samples: dnl, inl, offset_drift, offset, 40 samples at each of tt, ss_cold and ff_hot) through `signoff sim`, by `tools/mc.py`; prints each row's verdict and where the values are (`build/signoff/mc/spec/values.csv`, `table.md`, each run's deck and log). `MC_SAMPLES=N` takes N samples (2 or more) in place of each row's own, for a short look |
| `make datasheet` | runs `make mc`, then draws the array's DNL and INL plots and table into `doc/datasheet/` from it |
| `make signoff` | `signoff run` whole on both configurations |
| `make test` | our own ring and rules checks on every cell, then pytest |

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with `klayout` (klayout.db), NumPy, matplotlib, Pillow, `psutil` and pytest | generators, the kit's SG13_dev PCells, the linearity engine, the datasheet plots, our own checks, tests |
| xschem | the comparator's and the driver's schematics (`schematics/`, netlisted by `make gds`) and the cells' symbols in `symbols/` |
| IHP SG13G2 0.3.0 under `PDK_ROOT` | PCells, rule decks, the cornerMOShv and cornerCAP models |
| ngspice 45 | benches, `lacis weights` |
| Magic, Netgen, KLayout | extraction, LVS and DRC, run by `signoff` |
| `signoff` | the project's sign-off: DRC, LVS, PEX, LEF, the specification rows over corners, planted faults and the lock |
| make, patch | the build, and the planted faults that `signoff` applies to a copy |

The stack also names gdstk and SciPy. They are not dependencies, because no code of lacis imports them: the layouts are drawn with klayout.db, which is the only standalone library that runs the kit's PCells, and the linearity engine needs only NumPy. The comparator's noise fit needs no more than the error function of the standard library, so SciPy is left out until code needs it. The datasheet plots are written through Pillow, which matplotlib already needs, to keep them small and free of version strings. The kit's PCell library imports psutil while it loads, to read the names of the processes above it, and prints a warning on standard output for every module when psutil is missing, so psutil is a dependency of lacis too. OpenVAF comes with the Verilog-A view.

## Sign-off

```sh
signoff run signoff/prims.toml   # the primitives
signoff run signoff/sar8.toml    # the converter core
```

`signoff` is a tool that lacis needs and does not provide: the machine's sign-off command, which judges what lacis builds. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the expected state while cells are missing. CI fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. The specification limits are locked files (`signoff/prims.limits.toml`, `signoff/sar8.limits.toml`), copied unchanged, and the run checks that they still equal the locked originals.

## Command line

The plan's command line works as typed, in its order, from a fresh clone after `make`:

```sh
lacis prim pair --dev hv_nmos --fingers 8 --style abba --dummies 2   # build/pair.json, .gds, .lef, .spice
lacis prim ring --kind ptap --around build/pair.gds                  # build/ring.*, reading build/pair.json
lacis tile cdac --bits 8 --diff --placement cc --dummies 1           # build/cdac8.json, .spice, .gds, .lef, .weightmap.json, .map.txt
lacis net build/cdac8                                                # build/cdac8.spice again, from build/cdac8.json
make pex                                                             # build/cdac8.ext.spice, from make's cdac8
lacis weights build/cdac8.ext.spice                                  # w.json
lacis lin --weights w.json --bits 8                                  # dnl.csv: code widths, DNL, INL
make gds lvs pex mc datasheet
```

`lacis diag dnl.csv` is not built yet and stands on the pending list (`lacis:diag:score`). `tests/test_typed_sequence.py` types the list in a copy of the project, with `MC_SAMPLES=2` on the make line, and checks that each step writes what the next reads.

Files are laid out so that a command typed by hand never changes what `make` and `signoff` build and judge:

| Where | Written by | Holds |
|---|---|---|
| `build/cells/CELL/` | `make gds` only | the cells that `signoff` judges: `CELL.json` (the record), `CELL.gds`, `CELL.lef`, `CELL.spice`, and an array's `CELL.weightmap.json` and `CELL.map.txt` |
| `build/` | `lacis prim`, `tile`, `cell` and `net` with no `--out` | the same files of a cell typed by hand, `build/NAME.*`, side by side |
| `build/CELL.ext.spice` | `make pex` | the extracted netlist of make's `CELL`, copied from `signoff extract`'s `build/extracted/` |
| `w.json`, `dnl.csv` | `lacis weights`, `lacis lin` with no `--out` | in the folder where they are typed |
| `build/signoff/` | `signoff`, `make mc` | reports, logs and runs |

A typed `lacis prim pair --dev hv_nmos` therefore writes `build/pair.*`, and `make gds` neither sees nor rebuilds it: the PMOS `pair` of `build/cells/pair/` stays as the Makefile builds it. Every file that a generator writes starts with the cell's name, so one folder holds many cells. `lacis net PATH` and `lacis prim ring --around` find a record as `PATH` itself, `PATH.json`, the record named after a folder, or a folder's only `CELL.json` beside a `CELL.gds`. `lacis net` refuses the comparator's record, whose schematic netlist is xschem's.

| Command | Writes |
|---|---|
| `lacis prim unitcap [--side 2.6] [--kit ihp-sg13g2] [--out build]` | `unitcap.json`, `unitcap.gds`, `unitcap.lef` |
| `lacis tile cdac --bits 8 --diff [--placement cc] [--dummies 1] [--side 2.6] [--kit ihp-sg13g2] [--out build]` | `cdac8.json`, `cdac8.spice`, `cdac8.gds`, `cdac8.lef`, `cdac8.weightmap.json` (each bit and side: unit positions, count, centroid), `cdac8.map.txt` |
| `lacis prim pair [--dev hv_pmos] [--fingers 8] [--style abba] [--dummies 2] [--w 2.0] [--l 0.5] [--name pair] [--out build]` | `NAME.json` (the device record), `NAME.gds`, `NAME.lef`, `NAME.spice` |
| `lacis prim mirror [--dev hv_nmos] [--fingers 4] [--out-fingers 8] [--dummies 2] [--w 2.0] [--l 1.0]` | the same four files for `mirror` |
| `lacis prim switch [--fingers 4]` | the same four files for `switch` |
| `lacis prim ring --around CELL.gds [--kind ptap] [--net VSS] [--name ring] [--out build]` | the same four files for `ring`, the cell inside a closed guard ring; the cell's record `CELL.json` must lie beside its GDS |
| `lacis check ring CELL.gds [--cell NAME]` | a line for every ptap and ntap ring (diffusion and Metal1 closed, contacts); exit 1 on an open or missing ring |
| `lacis check rules CELL.gds [--cell NAME]` | our own LU.b and wide-metal spacing measurement; exit 1 on a violation |
| `lacis net RECORD [--out FILE]` | `CELL.spice` beside the record, the schematic netlist, written from the placement or device record |
| `lacis weights NETLIST [--cell NAME] [--header FILE] [--static] [--dir FOLDER] [--out w.json]` | each bit's weight on each side (own-side minus other-side top-plate capacitance), the top-plate totals, their mutual capacitance and alpha, from an AC simulation in ngspice or a static parse |
| `lacis cell comparator [--kit ihp-sg13g2] [--out build]` | `comparator.json` (the drawn devices), `comparator.gds`, `comparator.lef`; the schematic netlist comes from `schematics/comparator.sch` through xschem (`make gds`) |
| `lacis cell sar8 --parts FOLDER [--kit ihp-sg13g2] [--out build]` | `sar8.json`, `sar8.gds`, `sar8.lef`, the block placed from the built cells in FOLDER/CELL/ (`build/cells` in `make gds`); the schematic netlist comes from `schematics/sar8.sch` with the cells' netlists appended |
| `lacis cell driver --cdac CDAC8.lef [--kit ihp-sg13g2] [--out build]` | `driver.json`, `driver.gds`, `driver.lef`, each output under the pin of the same name in the array's LEF; the schematic netlist comes from `schematics/driver.sch` (`make gds`) |
| `lacis lin --weights FILE --bits N [--terms FILE] [--out dnl.csv]` | code widths, DNL and INL of the switchback converter, by the paper's equations and by a per-side model; prints the largest \|DNL\| and \|INL\| and their codes |

`lacis weights` and `lacis lin` are described in [doc/linearity.rst](doc/linearity.rst). A bad input (an unknown cell, a unit side under the kit's minimum, bits outside 2 to 12, an unknown placement, a negative dummy count, a kit that is not installed, a missing or garbled placement record, weights or terms file, a netlist without the array's ports, an ngspice run that fails) ends with one line on stderr and exit status 2, and writes nothing, except that `lacis weights --dir` keeps its deck and ngspice's log for reading. A build is written into a temporary folder first and moved into place only when every view was written, so a failed run leaves an earlier build as it was.

`lacis prim` refuses an option that does not apply to the cell, and for the transistor cells an unknown device, fingers that the style cannot place (zero, odd, or not a multiple of 4 where two devices must share a centroid), a negative dummy count, a size under the kit's minimum, a missing `--around` file or a cell without a lacis record beside it. A ring's tie that would share a name with a port of the cell inside is refused, because the ring is not wired to it; a ptap ring takes the net of the cell's own substrate ties instead. `--name` gives the pair, mirror, switch or ring cell another name, and its files follow it. Default device sizes are kept in `lacis/devices.py`.

`lacis tile cdac` compiles differential arrays of 2 to 12 bits with a common-centroid placement (`cc`, the only one so far) and 0 to 4 dummy rings. Single-ended arrays are not built yet, so `--diff` is required.

## Compiler speed

`make bench` runs `tools/bench_tile.py`, which times `lacis tile cdac` at each size in two ways, after one warm-up run: the whole command, each run a fresh process in a fresh folder, and the compiler alone (record, netlist, GDS, LEF and maps) called in one process. On 2026-12-24, on one core of the development machine (`taskset -c 0 python3 tools/bench_tile.py 8 10 12`, nine runs each):

| Bits | Units with dummies | Command, median (s) | Range (s) | Compiler alone, median (s) |
|---|---|---|---|---|
| 8 | 324 | 0.52 | 0.48 to 0.74 | 0.07 |
| 10 | 1,156 | 0.59 | 0.56 to 0.76 | 0.13 |
| 12 | 4,356 | 1.48 | 0.94 to 1.59 | 0.59 |

Most of the command's time is the start of Python and of the kit's PCell library, and the spread between runs is as large as the difference between 8 and 10 bits. The target for 8 bits is under 5 s. This is a benchmark and not a test, so CI does not time it.

Magic's extraction of `cdac8` (`signoff extract signoff/sar8.toml cdac8`, 324 cmim, parasitics "c") took 1.5 s of wall time on the same day.

## Linearity engine speed

`make bench` also runs `tools/bench_lin.py`, which times `lacis lin` on a 12-bit DAC with every error term and one sample of the weights bench (`lacis weights` on the extracted `cdac8` with a typical mismatch header, then `lacis lin` on its output), each a fresh process after one warm-up run. On 2026-12-25, after the last change to either command, on one core of the development machine (`taskset -c 5 python3 tools/bench_lin.py`, nine runs each):

| Run | Median (s) | Range (s) |
|---|---|---|
| `lacis lin`, 12 bits, every term, whole command | 0.415 | 0.262 to 0.498 |
| the same, engine alone in one process | 0.008 | 0.007 to 0.010 |
| one weights-bench sample | 0.611 | 0.582 to 0.762 |

The targets are under 1 s for `lacis lin` at 12 bits and under 5 s a sample for the weights bench. At the median, the 120 runs of the dnl and inl rows (40 mismatch seeds at each of three corners) take 1.2 minutes of one thread, against a budget of 10 minutes. ngspice's part of a sample is about 0.2 s, and most of the rest is the start of Python twice, which varies with the load on the machine (a run a few minutes earlier gave medians of 0.270 s and 0.735 s). As for the compiler, this is a benchmark and not a test. Before the comparator, the whole `signoff run signoff/sar8.toml` took 52 s of wall time in CI on the 8-core development machine, 16 s of it the weights bench and 35 s the two fault runs. With the comparator's benches and faults it took 1544 s in the clean-clone CI run of 2026-12-25 pinned to two cores, and the whole CI run 1736 s, against a budget of 60 minutes. doc/comparator.rst gives the split. With the driver, the block and its conversion bench it took 1998 s, and the whole CI run 2595 s, in the clean-clone CI run of 2026-12-25 pinned to two cores. With the settling reference, the fifth conversion and the MSB-driver fault's entry against the settling row it took 3206 s (spec check 1288 s, faults check 1918 s), and the whole CI run 3904 s, in the clean-clone CI run of commit b8e961e on 2026-12-25 pinned to two cores, 304 s over the hour. With `make test` beside the sign-off and the settling fault entry first, the clean-clone CI run of commit d712756 on 2026-12-26 pinned to two cores took 3349 s (sar8 sign-off 3294 s, tests 1186 s beside it), 251 s inside the hour. doc/sar8.rst (Cost) gives the split.

## Other builds

`make arrays` compiles other sizes (2, 3, 4 with no dummy ring, 5, 6 with two rings, and 10 bits) and runs drc, lvs and lef of `signoff/arrays.toml` on them, outside CI. All passed on 2026-12-25, after the centre-line stubs and shields of the arrays.

`make variants` builds nine other options of the primitives (pairs in both styles and without dummies, a PMOS and an NMOS mirror, an 8-finger switch, rings of both kinds and a ring around a 3-bit array), runs the ring and rules checks on them and drc, lvs and lef of `signoff/variants.toml`, outside CI. All passed on 2026-12-25.

## Symbols

`symbols/` holds an xschem symbol for each cell (unitcap, pair, mirror, switch, ring, cdac8, comparator, driver, sar8; `symbols/make_driver.py` and `symbols/make_sar8.py` write the driver's and the block's). They are subcircuit symbols whose pins come out in the cell's port order, and they write no subcircuit body of their own, so include the cell's netlist from `views/` or `build/cells/CELL/`. xschem's own library has a `devices/switch.sym`, which it searches first, so place ours as `symbols/switch.sym` with the project's root on `XSCHEM_USER_LIBRARY_PATH`.

## Repository

| Path | Contents |
|---|---|
| `lacis/` | the package and its command |
| `lacis/cells/` | one generator a cell |
| `schematics/` | xschem schematics, the scripts that write them (the comparator's from its device table, the driver's from `lacis/devices.py`, which `make gds` reruns), and the library paths (`xschemrc`) |
| `benches/` | ngspice decks (`driver_settling.sp` with the script that writes it, `conversion.sp` with its post script `conversion.py`, `topplate.sp`), the SAR register model (`sar_register.spice`) and the commands of the weights, offset and noise benches |
| `signoff/` | `prims.toml`, `sar8.toml`, the locked limits, `pending`, `arrays.toml` for `make arrays` and `variants.toml` for `make variants` |
| `views/` | committed LEF and schematic netlists, which `signoff` compares with the ones just built |
| `symbols/` | xschem symbols of every cell, pins in the netlist's port order |
| `tests/` | pytest; `tests/cases/` for inputs written here, `tests/faults/` for planted-fault patches |
| `doc/` | cell notes, the linearity engine, the design review; `doc/datasheet/` for the array's DNL and INL plots |
| `tools/` | the benchmarks, `mc.py` (`make mc`), the datasheet plots' generator, the driver's hand calculation (`driver_hand.py`), and the comparator's drift study and the driver's sizing study (`tools/comparator_study`, `tools/driver_study`) |
