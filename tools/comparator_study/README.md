# StrongARM comparator drift study

This is the schematic study behind the comparator's circuit choice (doc/comparator.rst). Run the scripts from this folder with PDK_ROOT set.

We compared two PMOS-input StrongARM comparators for the SAR ADC at schematic level. Candidate A (`limited.spice`, from `python3 gen.py`) has a clocked PMOS switch in series with a mirrored PMOS tail source. Candidate B (`clocked.spice`, from `python3 gen.py --variant clocked --latp 8,1,1 --latn 4,1,1`) has the clocked switch alone and a larger latch. The choice is made by the offset-drift row (drift limit 0.15 LSB_q = 3.3 mV, offset limit 1 LSB_q = 21.9 mV, LSB_q = 21.9 mV).

Candidate A meets the drift row at every corner and seed we ran, with a worst drift of 0.53 mV. Candidate B misses it at all three mismatch corners (worst 9.34 mV at ff_hot, 28 of 40 seeds within the limit there). Both meet the offset row. Candidate A is slower (VALID 4.1 to 7.8 ns after CLK against 2.2 to 5.3 ns for B) but decides well inside a 12 ns evaluate phase at every corner. No change to candidate A was needed, so no variant was run.

## Set-up

Every deck uses the sign-off header written by `kit.header()` in `kit.py` (MOSlv, MOShv, RES typ, CAP, HBT typ, DIO and the bondpad include, `.option seed=N` only for a mismatch sample, `.temp`, `.param vdd=3.3`). Corners are tt 27 C cap_typ, ss_cold ss -40 C cap_wcs, ss_hot ss 85 C cap_wcs, ff_cold ff -40 C cap_bcs and ff_hot ff 85 C cap_bcs, with dio_tt, dio_ss or dio_ff following the MOS corner. Each deck runs in its own folder under `runs/` beside a copy of `.spiceinit` (`num_threads=1`), with `ngspice -b`. Every process ran under `taskset -c 5,6,7`.

The testbench drives VDD = EN = 3.3 V from t = 0 (the DC operating point sets BIAS), CLK is a 0 to 3.3 V pulse rising at 1 ns with 0.1 ns edges, the inputs are ideal sources, and OUTP, OUTN and VALID each carry 10 fF. The load capacitors are our choice, because the specification gives none.

Bias and energy runs use `limited_probe.spice` and `clocked_probe.spice`. These are the candidate netlists with zero-volt sources added in series with the long reference NMOS drain (`VMRES`) and with the clocked switch source (`VMSW`); nothing else changes.

## Offset and drift with mismatch

Command: `taskset -c 5,6,7 xargs -P3 -L1 python3 offset.py < mc_jobs.txt > mc.jsonl`, then `python3 summary.py mc.jsonl`. Decks are `runs/<A|B>_<corner>_s<seed>/deck.sp`, seeds 1 to 40, corners tt, ss_cold and ff_hot.

`offset.py` runs one ngspice control loop per sample. At each common mode (0.83, 1.24 and 1.65 V) it first runs -256 mV and +256 mV and requires complementary OUTP and OUTN within 10 % of the rails and VALID above 90 % of VDD. It then bisects over +-256 mV in 14 steps (31 uV resolution), with one `tran 20p 13n` per step, reading OUTP minus OUTN at 13 ns (12 ns after the CLK edge). Every bisection step is also checked for a full decision (|OUTP - OUTN| > 0.8 VDD and VALID > 0.9 VDD). Offset is the differential input (VINP - VINN) at which the decision flips, drift is the largest minus the smallest of the three offsets, and the offset row uses the 1.24 V point.

| Candidate | Corner | Seeds run | Worst drift (mV) | Median drift (mV) | Seeds within 3.3 mV | Worst abs offset at 1.24 V (mV) | Worst abs offset (LSB_q) | Failed end checks | Unresolved steps |
|---|---|---|---|---|---|---|---|---|---|
| A | tt | 40 | 0.44 (seed 31) | 0.09 | 40/40 | 3.73 (seed 29) | 0.171 | 0 | 0 |
| A | ss_cold | 40 | 0.53 (seed 31) | 0.09 | 40/40 | 3.14 (seed 2) | 0.143 | 0 | 0 |
| A | ff_hot | 40 | 0.37 (seed 31) | 0.09 | 40/40 | 4.42 (seed 29) | 0.202 | 0 | 0 |
| B | tt | 40 | 6.87 (seed 15) | 1.48 | 32/40 | 7.48 (seed 15) | 0.342 | 0 | 0 |
| B | ss_cold | 40 | 4.94 (seed 15) | 1.31 | 38/40 | 5.92 (seed 29) | 0.270 | 0 | 0 |
| B | ff_hot | 40 | 9.34 (seed 15) | 2.08 | 28/40 | 10.27 (seed 15) | 0.469 | 0 | 0 |

The DC operating point converged in every run. In 36 of the 258 bisection logs under `runs/` (mismatch, fault and history runs) ngspice reported failed gmin stepping before source stepping succeeded, which is a warning and not a failure. All 240 samples passed the end checks at both signs and all three common modes, and no bisection step was left undecided. Per-seed figures are in `offsets_A.csv` and `offsets_B.csv` (seed, corner, offsets at the three points, drift, end checks, undecided steps). The spread of the 1.24 V offset over 40 seeds is 1.51, 1.36 and 1.71 mV (one sigma) for A at tt, ss_cold and ff_hot, and 2.76, 2.02 and 3.64 mV for B.

In candidate B the offset moves monotonically with common mode, with the largest magnitude at 0.83 V (seed 15 at tt: 11.64, 7.48 and 4.77 mV). Because B's tail current is set by the input pair itself, the pair's overdrive and the latch's share of the input-referred offset change with common mode. In candidate A the tail source holds the pair current, so the offset barely moves (seed 31, its worst, at ss_cold: 0.52, 1.02 and 1.05 mV).

### Checks on these figures

We re-ran two samples by hand with a finer step and a longer run (`python3 offset.py B clocked.spice tt 2 --step 10p --stop 20n --out check` and `python3 offset.py A limited.spice ss_cold 31 --step 10p --stop 20n --out check`). B seed 2 gave -9.48, -6.77 and -4.58 mV (drift 4.91 mV) against -9.39, -6.77 and -4.58 mV (4.81 mV) in the study. A seed 31 at ss_cold was identical to the bit. Earlier, A seed 1 at tt gave the same offsets with `tran 10p` and `tran 20p`, and moved by one bisection step (31 uV) with `tran 50p`, so 20 ps was kept.

The bisection starts every step from a fresh DC operating point, which is not the state the comparator sees in a running converter. To check this we bisected the second of two 25 ns clock cycles after a first decision forced with +-5 mV (`history.py`, jobs in `history_jobs.txt` and `history_seed_jobs.txt`, results in `history.jsonl`, 10 steps over +-16 mV). Without mismatch at tt, A shows +-16 uV and B at most +-47 uV between the two histories, so there is no hysteresis worth noting. With mismatch at tt, the clocked-steady offsets are as follows.

| Sample | Fresh DC start, 0.83 / 1.24 / 1.65 V (mV) | After a previous decision, 0.83 / 1.24 / 1.65 V (mV) | Drift, fresh / steady (mV) |
|---|---|---|---|
| B seed 15 | 11.64 / 7.48 / 4.77 | 11.86 / 7.48 to 7.55 / 4.73 to 4.77 | 6.87 / 7.1 |
| B seed 2 | -9.39 / -6.77 / -4.58 | -8.80 to -8.67 / -6.14 to -6.05 / -4.30 to -4.23 | 4.81 / 4.5 |
| A seed 31 | 0.58 / 0.98 / 1.02 | 0.58 / 1.08 / 1.14 | 0.44 / 0.56 |

B's drift failure therefore holds in steady clocking as well. For B seed 15 at 0.83 V the +-5 mV first input could not overcome the 11.9 mV offset, so both histories there are in fact the same one.

Note that B without mismatch has a fresh-start offset of -1.02, -0.80 and -0.27 mV (drift 0.75 mV, `half.jsonl` row B), while the two-cycle run puts it within +-47 uV. This part of B's fresh-start offset comes from the reset state at the first CLK edge (the tail node and the NAND latch start from the DC solution) and is absent in steady clocking. It is small against B's mismatch drift. Candidate A without mismatch gives 0.016 mV at all three points.

## Half-width input fault

Command: `taskset -c 5,6,7 xargs -P3 -L1 python3 < half_jobs.txt > half.jsonl` (the same `offset.py` bench, without mismatch). The netlists come from `python3 gen.py --half-width > limited_half.spice` and `python3 gen.py --variant clocked --latp 8,1,1 --latn 4,1,1 --half-width > clocked_half.spice`. Rows A and B are the unfaulted candidates at tt for reference. Per-point figures are also in `offsets_half_width.csv`.

| Netlist | Corner | Offset 0.83 V (mV) | Offset 1.24 V (mV) | Offset 1.65 V (mV) | Drift (mV) | Offset at 1.24 V (LSB_q) | End checks |
|---|---|---|---|---|---|---|---|
| A_half | ff_hot | -56.64 | -57.64 | -57.11 | 1.00 | -2.63 | pass |
| A_half | ss_cold | -47.98 | -49.14 | -48.23 | 1.16 | -2.24 | pass |
| A_half | tt | -54.11 | -55.02 | -54.64 | 0.91 | -2.51 | pass |
| B_half | tt | -240.23 | -200.67 | -157.70 | 82.53 | -9.16 | pass |
| B | tt | -1.02 | -0.80 | -0.27 | 0.75 | -0.04 | pass |
| A | tt | 0.02 | 0.02 | 0.02 | 0.00 | 0.00 | pass |

The fault moves candidate A's offset to about -55 mV (2.2 to 2.6 LSB_q), so the offset row catches it at every corner. Its drift stays at 0.9 to 1.2 mV, inside the 3.3 mV limit, so the drift row alone would not catch the fault on A. On candidate B the fault gives -158 to -240 mV and 82.5 mV of drift. The -240 mV point at 0.83 V lies 16 mV inside the +-256 mV search range, and the end checks at +-256 mV still passed.

## Reference and tail current of candidate A

Command: the `currents` lines of `side_jobs.txt`, run as `taskset -c 5,6,7 xargs -P3 -L1 python3 < side_jobs.txt > side.jsonl` (`bench.py currents`, decks in `runs/currents_<A|B>_<corner>/`), without mismatch.

The reference current is the DC drain current of the long NMOS (`VMRES`) with EN high and CLK low. The tail current is the current through the clocked switch (`VMSW`) averaged from the CLK edge at 1.05 ns over the next 2 ns, with both inputs at exactly 1.24 V. The same average over 0.5 ns and over the whole 12 ns is also given. Candidate B's switch current is listed for comparison.

| Candidate | Corner | Reference, DC (uA) | VBIAS, DC (V) | Tail, first 2 ns (uA) | Tail, first 0.5 ns (uA) | Tail, whole 12 ns (uA) | Peak VBIAS in evaluation (V) |
|---|---|---|---|---|---|---|---|
| A | tt | 10.4 | 2.045 | 67.0 | 147.5 | 48.2 | 2.234 |
| A | ss_cold | 12.2 | 1.941 | 77.4 | 191.6 | 49.0 | 2.151 |
| A | ss_hot | 7.6 | 2.083 | 55.9 | 118.8 | 35.7 | 2.256 |
| A | ff_cold | 15.7 | 1.996 | 87.1 | 199.1 | 62.6 | 2.220 |
| A | ff_hot | 9.4 | 2.142 | 67.7 | 153.6 | 46.5 | 2.338 |
| B | tt | n/a | n/a | 224.5 | 283.5 | 68.4 | n/a |
| B | ss_cold | n/a | n/a | 211.3 | 276.1 | 70.0 | n/a |
| B | ss_hot | n/a | n/a | 178.6 | 210.9 | 67.1 | n/a |
| B | ff_cold | n/a | n/a | 282.6 | 375.7 | 70.1 | n/a |
| B | ff_hot | n/a | n/a | 242.4 | 309.8 | 75.0 | n/a |

| Candidate | Quantity | Min (corner) | Max (corner) | tt | Min / tt | Max / tt |
|---|---|---|---|---|---|---|
| A | Reference, DC | 7.6 uA (ss_hot) | 15.7 uA (ff_cold) | 10.4 uA | 0.73 | 1.51 |
| A | Tail, first 2 ns | 55.9 uA (ss_hot) | 87.1 uA (ff_cold) | 67.0 uA | 0.84 | 1.30 |
| B | Tail, first 2 ns | 178.6 uA (ss_hot) | 282.6 uA (ff_cold) | 224.5 uA | 0.80 | 1.26 |

The reference spreads from 0.73 to 1.51 times its tt value (2.07 from lowest to highest), and the tail average over 2 ns from 0.84 to 1.30 times. The tail is well below ten times the reference because the switch edge kicks BIAS up by 0.17 to 0.23 V through the tail devices' gate capacitance (peak VBIAS column), and the reference takes several nanoseconds to pull it back. This is also why the 2 ns tail average of A is about 67 uA at tt rather than the 104 uA that the mirror ratio gives.

## Decision time

Command: `taskset -c 5,6,7 xargs -P3 -L1 python3 timing.py < time_jobs.txt > timing.jsonl` (decks in `runs/time_<A|B>_<corner>/`), without mismatch.

Each run has two 25 ns clock cycles (12 ns evaluate phase). The first cycle decides with the input reversed (VINN - VINP = vid), the inputs swap at 20 ns, and the second cycle is measured, so the output latch always has to flip. Times run from CLK at 50 % on the second rising edge to VALID crossing 1.65 V, and to |v(xdut.op) - v(xdut.on)| reaching 2.97 V (90 % of VDD). We added a 0.03 mV input, about one bisection step, to check the run length of the offset bench. The last column shows OUTP after the first and second cycle for 1, 10 and 0.03 mV (L/H is the expected pattern).

| Candidate | Corner | CM (V) | VALID, 1 mV (ns) | VALID, 10 mV (ns) | VALID, 0.03 mV (ns) | OP/ON 90 %, 1 mV (ns) | OP/ON 90 %, 10 mV (ns) | OP/ON 90 %, 0.03 mV (ns) | OUTP after cycle 1 / cycle 2 (1, 10, 0.03 mV) |
|---|---|---|---|---|---|---|---|---|---|
| A | tt | 0.83 | 5.79 | 5.60 | 6.09 | 11.72 | 11.60 | 11.92 | L/H, L/H, L/H |
| A | tt | 1.24 | 5.75 | 5.55 | 6.05 | 9.55 | 9.39 | 9.81 | L/H, L/H, L/H |
| A | tt | 1.65 | 5.66 | 5.45 | 5.96 | 7.56 | 7.37 | 7.84 | L/H, L/H, L/H |
| A | ss_cold | 0.83 | 5.42 | 5.26 | 5.69 | 10.34 | 10.25 | 10.49 | L/H, L/H, L/H |
| A | ss_cold | 1.24 | 5.37 | 5.22 | 5.61 | 8.34 | 8.22 | 8.55 | L/H, L/H, L/H |
| A | ss_cold | 1.65 | 5.29 | 5.13 | 5.54 | 6.68 | 6.52 | 6.91 | L/H, L/H, L/H |
| A | ss_hot | 0.83 | 7.36 | 7.11 | 7.77 | > 12 (not reached) | > 12 (not reached) | > 12 (not reached) | L/H, L/H, L/H |
| A | ss_hot | 1.24 | 7.34 | 7.07 | 7.73 | > 12 (not reached) | 12.18 | > 12 (not reached) | L/H, L/H, L/H |
| A | ss_hot | 1.65 | 7.26 | 6.99 | 7.67 | 9.84 | 9.58 | 10.22 | L/H, L/H, L/H |
| A | ff_cold | 0.83 | 4.37 | 4.24 | 4.58 | 8.58 | 8.50 | 8.72 | L/H, L/H, L/H |
| A | ff_cold | 1.24 | 4.34 | 4.20 | 4.55 | 7.03 | 6.91 | 7.20 | L/H, L/H, L/H |
| A | ff_cold | 1.65 | 4.25 | 4.11 | 4.47 | 5.61 | 5.47 | 5.81 | L/H, L/H, L/H |
| A | ff_hot | 0.83 | 6.17 | 5.95 | 6.51 | > 12 (not reached) | > 12 (not reached) | > 12 (not reached) | L/H, L/H, L/H |
| A | ff_hot | 1.24 | 6.15 | 5.90 | 6.50 | 10.84 | 10.64 | 11.14 | L/H, L/H, L/H |
| A | ff_hot | 1.65 | 6.07 | 5.81 | 6.42 | 8.65 | 8.42 | 8.98 | L/H, L/H, L/H |
| B | tt | 0.83 | 2.85 | 2.86 | 3.91 | 3.63 | 3.25 | 4.22 | H/H, L/H, H/L |
| B | tt | 1.24 | 3.29 | 2.90 | 3.92 | 3.88 | 3.51 | 4.92 | L/H, L/H, H/H |
| B | tt | 1.65 | 3.81 | 3.37 | 4.14 | 5.02 | 4.57 | 5.80 | L/H, L/H, H/H |
| B | ss_cold | 0.83 | 3.13 | 2.79 | 3.54 | 3.45 | 3.14 | 3.85 | L/H, L/H, L/H |
| B | ss_cold | 1.24 | 3.20 | 2.84 | 3.62 | 3.74 | 3.41 | 4.15 | L/H, L/H, L/H |
| B | ss_cold | 1.65 | 3.84 | 3.43 | 4.37 | 5.10 | 4.68 | 5.63 | L/H, L/H, L/H |
| B | ss_hot | 0.83 | 4.16 | 3.67 | 5.28 | 4.66 | 4.19 | 5.69 | L/H, L/H, H/L |
| B | ss_hot | 1.24 | 4.24 | 3.73 | 4.68 | 5.01 | 4.53 | 5.98 | L/H, L/H, H/H |
| B | ss_hot | 1.65 | 4.95 | 4.37 | 5.31 | 6.47 | 5.89 | 7.42 | L/H, L/H, H/H |
| B | ff_cold | 0.83 | 2.48 | 2.20 | 2.90 | 2.77 | 2.50 | 3.14 | L/H, L/H, H/L |
| B | ff_cold | 1.24 | 2.50 | 2.22 | 3.11 | 2.97 | 2.69 | 3.52 | L/H, L/H, H/L |
| B | ff_cold | 1.65 | 2.89 | 2.56 | 3.19 | 3.83 | 3.49 | 4.47 | L/H, L/H, H/H |
| B | ff_hot | 0.83 | 3.01 | 2.99 | 4.05 | 3.87 | 3.45 | 4.44 | H/H, L/H, H/L |
| B | ff_hot | 1.24 | 3.43 | 3.01 | 4.43 | 4.10 | 3.69 | 5.05 | L/H, L/H, H/L |
| B | ff_hot | 1.65 | 3.88 | 3.41 | 4.33 | 5.09 | 4.61 | 5.99 | L/H, L/H, H/H |

VALID comes at most 7.8 ns after the CLK edge (candidate A at ss_hot, 0.03 mV), so the offset bench's read at 12 ns leaves at least 4.2 ns of margin at every corner. At the three mismatch corners the margin is at least 5.5 ns. In candidate A the winning internal output rises slowly at the tail current, so OP and ON are not 90 % of VDD apart within the 12 ns phase at ss_hot (0.83 and 1.24 V) and at ff_hot (0.83 V), although VALID and the outputs are correct. Looking at the waveforms of A at ss_hot (`runs/wave_A_sshot/`, 1 mV at 0.83 V) shows why it is slow. At the CLK edge DP and DN are pulled to about -0.45 V by the inversion charge of the large input devices, BIAS rises from 2.08 to 2.25 V, and the reduced tail current then has to recharge the nodes.

Candidate B's H/H and H/L entries follow from its fresh-start offset without mismatch (-1.02 mV at 0.83 V). The first cycle starts from the DC solution, so -1 mV and -0.03 mV can decide high there. In the second cycle a 0.03 mV input is smaller than B's history term at 0.83 V (+-47 uV at tt, measured above), so it can decide low. We did not measure the history term at the other corners. These entries are not decision-time failures, and the times still apply.

## Energy per decision

Command: the `energy` and `reference` lines of `side_jobs.txt` (`bench.py energy ... [--toggle]`, `bench.py reference ... --en 3.3|0`), at tt without mismatch.

The energy is the charge drawn from the VDD source over the second of three 25 ns cycles (26 to 51 ns), with a 12 ns evaluate phase and the inputs at 1.24 V with 10 mV differential, times 3.3 V. It includes the CLK inverter and, for A, the reference current over the cycle (about 0.26 pC, 0.86 pJ). The clock source itself is not counted.

| Candidate | Input | Charge from VDD per cycle (pC) | Energy per decision (pJ) |
|---|---|---|---|
| A | +10 mV every cycle | 1.106 | 3.65 |
| A | 10 mV, sign reversed every cycle | 1.194 | 3.94 |
| B | +10 mV every cycle | 0.988 | 3.26 |
| B | 10 mV, sign reversed every cycle | 1.079 | 3.56 |

For candidate A's reference, EN rises at 1 ns and is held high for 200 ns with CLK low. The charge through the reference NMOS over that time is 2.063 pC, which is 6.81 pJ. The whole VDD charge is 2.355 pC with EN high against 0.295 pC with EN low over the same window, a difference of 2.06 pC (6.80 pJ). BIAS settles to 2.052 V by 50 ns and 2.045 V by 200 ns (DC value 2.045 V).

## Input capacitance

Commands: `taskset -c 5,6,7 xargs -P1 -L1 python3 < cin_jobs.txt > cin.jsonl` (AC) and the `charge` lines of `side_jobs.txt` (transient charge), at tt without mismatch, for VINP.

The AC method is a small-signal analysis at 1 MHz about the DC operating point, where Cin = -Im(I(VINP)) / (2 pi f). In reset, CLK is held at 0 V. In evaluation, CLK is held at 3.3 V with VINP = 1.2405 V and VINN = 1.2395 V. The DC solver then lands on the balanced point with the tail current flowing (OP = ON = 0.91 V for A, 1.20 V for B), which stands for the integration phase before the latch regenerates. The charge method compares the charge delivered by the VINP source for a 10 mV step against an unstepped run, integrated over 1.1 ns. The step is applied at 11 ns into evaluation (after the decision) and at 8.9 ns into reset, with the same 1 mV differential.

| Candidate | Reset, AC (fF) | Evaluation, balanced, AC (fF) | Evaluation after the decision, charge (fF) | Reset, 8.9 ns after CLK falls, charge (fF) |
|---|---|---|---|---|
| A | 43.3 | 98.3 | 109 | 66 |
| B | 43.0 | 150.5 | 135 | 55 |

The reset value depends on the tail node voltage. In the DC solution it sits near 1.9 V and the input devices are almost off. Shortly after an evaluation it is still higher, hence 55 to 66 fF. Candidate A's figure after the decision is taken while its outputs are still settling, so it is less clean than B's.

## Cost

One offset sample of candidate A at tt (3 common modes, 2 end checks and 14 bisection steps each, 48 transients of 13 ns) took 30.0 s of wall time on one thread. That was seed 1, run alone on core 5 with nothing else running (`taskset -c 5 python3 offset.py A limited.spice tt 1 --out trial`). In the study itself, with three samples in parallel and some extra jobs sharing the cores, the median was 43.5 s at tt and 30 s at ss_cold and ff_hot for A, and 18 to 19 s for B. The whole mismatch study (240 samples) took 40 minutes on three cores.

## Files

Netlists: `limited.spice`, `clocked.spice`, `limited_half.spice`, `clocked_half.spice`, `limited_probe.spice`, `clocked_probe.spice`. Scripts: `kit.py` (header and runner), `offset.py`, `summary.py`, `timing.py`, `bench.py`, `history.py`, `tables.py`. Job lists: `mc_jobs.txt`, `half_jobs.txt`, `time_jobs.txt`, `side_jobs.txt`, `cin_jobs.txt`, `history_jobs.txt`, `history_seed_jobs.txt`. Raw results: `mc.jsonl`, `half.jsonl`, `timing.jsonl`, `side.jsonl`, `cin.jsonl`, `history.jsonl`. Per-seed CSVs: `offsets_A.csv`, `offsets_B.csv`, `offsets_half_width.csv`. The scripts write every deck and its ngspice log under `runs/` (hand checks under `check/`), which are not kept in the repository. The study was run on 2026-12-25 in a copy of this folder. `gen.py` writes the candidate netlists (`python3 gen.py > limited.spice`, `python3 gen.py --variant clocked --latp 8,1,1 --latn 4,1,1 > clocked.spice`, and `--half-width` for the fault). The probe netlists are committed because they are gen.py's netlists with zero-volt sources added in series, which gen.py does not write.
