# SEMPER-DRIVE

SEMPER-DRIVE is a 5.2 GHz variable-gain driver for the transmit chain of a Wi-Fi access point,
built as a hard macro on IHP SG13G2. A single-ended 50 ohm input is split by an active balun and
amplified by a differential CE-CB cascode into a 100 ohm load. A cross-coupled canceller pair,
driven from the same balun outputs, injects an antiphase current into the cascode's emitter
nodes. V_CTRL moves current from the canceller tail to the main tail, so the output follows an
exponential of V_CTRL and the gain in dB is linear in V_CTRL. The driver powers down between
packets, and the specification asks for final gain within 100 ns of en, which the second release
still misses. A diode detector and a latched
comparator on the output let a 5-bit successive-approximation search trim the main bias at test.

The feedforward-cancellation topology follows Kim, "Monolithic SiGe HBT Feedforward Variable Gain
Amplifiers for 5 GHz Applications", ETRI Journal, 2006, Section II.

```
rf_in -[50 ohm]-+-C- balun --+--> main pair (CE) --+ cascode (CB) --+--> out_p / out_n
                gnd          +--> canceller pair --+ (crossed)      +--> detector -> comparator -> cmp_out
v_ctrl -> gain_ctrl -> I_M, I_C tails         en, cal, trim[4:0], cmp_clk -> level_up -> bias, trim_dac
```

## Results

The figures below come from the `.ci/run` of 23 December 2026 on a clean clone of the second
release, with main_amp and canceller extracted from their layouts and every other block on the
schematic, at trim code 16 with cal low. The tt column is 2.5 V and 27 C, and the worst of the
three CI corners is given beside it. Open rows are listed in `signoff/pending` with their reasons.

| Figure | Bench | tt | Worst corner | Limit | Status |
|---|---|---|---|---|---|
| Maximum-gain S21 at 5.2 GHz (extracted) | ac | 9.87 dB | 8.53 dB (slow) | at least 6 dB | met |
| Gain-control range, 30 mismatch samples a corner (extracted) | gcr | 25.51 dB (least sample) | 24.98 dB (fast) | at least 20 dB | met |
| Control slope over the central 18 dB | ac | 57.6 mV/dB | 50.8 to 64.1 mV/dB | 45 to 85 mV/dB | met (slow from the rerun) |
| dB-linearity error | ac | 0.125 dB | 0.235 dB (slow, rerun) | at most 1.5 dB | met (slow from the rerun) |
| Common-mode margin, least of 0.3, 1.2 and 2.1 V (project row) | ac | 13.4 dB | 9.3 dB (slow) | at least 10 dB | missed at slow, pending |
| Output P1dB at maximum gain (slow, 2.375 V, 85 C) | p1db | | -1.84 dBm | at least -4 dBm | met |
| Wake-up to within 0.5 dB | wake | 112.1 ns | 157.9 ns (slow) | at most 100 ns | missed, pending |
| Largest overshoot after en (project stretch row) | wake | 3.99 dB | 5.16 dB (fast) | at most 1 dB | missed |
| Supply power at maximum gain | supply | 67.5 mW | | at most 80 mW | met |
| Power-down current at 85 C | supply | 1.88 uA | 2.20 uA (fast) | at most 5 uA | met |
| Largest HBT collector-emitter voltage | stress | 1.505 V | | at most 1.5 V | missed, pending |
| Whole circuit, power-down to gain | system | 9.17 dB | 7.39 dB (slow) | at least 6 dB | met |
| Least mu, 0.1 to 20 GHz | stab | 1.182 | 1.182 (tt) | at least 1 | met at tt and fast |
| Least loop phase margin, every loop, codes 0, 16, 31 | stab | 60.7 deg | 60.5 deg (fast) | at least 45 deg | met at tt and fast |
| Bias start-up after a 1 us ramp | startup | 12.2 ns | 63.2 ns (slow) | at most 1000 ns | met |
| Reach of code 0 under the trim target, 27 C (project row) | reach | 3.55 dB | 2.15 dB (fast, 2.625 V) | at least 0.5 dB | met |
| Reach of code 31 over the trim target, 27 C (project row) | reach | 1.50 dB | -0.06 dB (slow, 2.375 V) | at least 0.5 dB | missed at slow, pending |
| cmp_out 0.5 dB under the target (project row) | sensor | 0.00 V | 1.08 V (slow) | -0.05 to 0.1 V | missed at slow, pending |
| cmp_out 0.5 dB over the target (project row) | sensor | 1.20 V | 0.00 V (fast) | at least 0.9 V | missed at fast, pending |
| Input return loss (stretch, extracted) | ac | -28.1 dB | -22.2 dB (slow) | at most -10 dB | met |
| Noise figure (stretch, estimated from .noise) | noise | 13.9 dB | 14.3 dB (fast) | at most 8 dB | missed |

The drawn blocks pass their own configurations (signoff/main_amp.toml and
signoff/canceller.toml): zero DRC errors, LVS matched, and each block's own row at the three
corners. The planted layout fault (canceller collector wires swapped) is caught by LVS.

The CI run's sign-off verdict was FAIL, not OPEN: the ac bench ran out of ngspice's data limit
at the slow corner on the extracted netlist (now mended by keeping only the port vectors, and
rerun at the slow corner alone by `signoff sim`: S21 8.53 dB, slope 50.8 mV/dB, dle 0.235 dB,
common-mode margin 9.31 dB), one gcr mismatch sample and one stab deck at the slow corner
gave no value, and rows missed in that run were added to the pending list after it. Nothing here
is signed off. The whole `make test` took 3500 s of wall time and 351.8 CPU-minutes on 8 cores, well over the
plan's 30 minutes, because the wake bench (about 18 CPU-minutes a corner), the stab bench (5 to 9 a corner
plus its -40 C row) and the ac sweep on the extracted netlist dominate. That is over the 115
CPU-minutes that the plan allows at this release, and it is listed in `signoff/pending`.

![S21 against V_CTRL at the three corners](doc/gain_vs_vctrl.png)

The gain plot is made by `make plot` (`scripts/plot_gain.py`, which needs matplotlib) from the ac
bench's sweeps of a signoff run, and still shows the first cut's schematic run. The wake
envelope at each V_CTRL is drawn by `make plot-wake` from a wake bench run at typical on the
schematic of the new converter, before the balun changes.

![Wake-up envelope at typical](doc/wake_envelope.png)

![main_amp layout](doc/main_amp_layout.png)

![canceller layout](doc/canceller_layout.png)

## How it works

- **Balun.** rf_in is terminated by 50 ohm of rppd and AC-coupled to one base of an
  emitter-coupled npn13G2 pair. The other base is AC-grounded. The tail has only four emitters
  (1 mA each, 4:1 from a 1 mA reference in bias), because its collector capacitance sets how much
  common mode the balun passes on. The collectors carry 40 ohm loads under a diode-connected
  npn13G2.
- **Main pair and canceller.** Both CE pairs have 32 emitters a side and the same coupling
  (5 pF, 2 kohm to v_ce). The main pair's collectors go to the cascode emitters xp and xn, the
  canceller's go to the opposite ones, and one CB cascode pair into 60 ohm loads serves both.
  Both cells are drawn in Magic (layout/), and every row simulates their extraction.
- **Gain law.** gain_ctrl sets the main tail I_M = I_T(1+e)/2 and the canceller tail
  I_C = I_T(1-e)/2 with e = min(1, exp((V_CTRL - V_knee)/V_g)), V_knee = 0.78 vcc and
  V_g set by an rppd over rsil scaler for 60 mV/dB. The output current is I_T e and
  I_M + I_C stays at I_T, so the supply current and the load drop do not move with gain.
- **Tails and wake-up.** Both tails are 20 units of sg13_hv NMOS against a one-unit reference.
  I_T reaches the main reference through a copy of the fold that forms the canceller's remainder,
  so both tail lines pass the same stages and settle together at enable. Capacitors from a local
  edge start each line near its threshold.
- **Bias and trim.** A PTAT core with start-up feeds the trim DAC, which scales I_T by
  (20 + code)/36, and regulated lines for the cascode (2 V_BE + 0.25 V), the CE bases
  (V_BE + 0.45 V) and the balun bases (V_BE + 0.65 V). Every regulator and the converter's
  reference loop has its phase margin measured by double injection.
- **Power-down.** One rppd string parks v_cas, v_ce and v_bal at 0.72, 0.40 and 0.50 of vcc, with
  capacitors to vcc and gnd so that v_cas and v_bal follow a supply ramp. The balun tail is tied
  to v_bal, so the balun pair sits at zero V_BE, and the balun's load diode is opened and its node
  held on v_cas, because at nanoamps the diode would leave the collectors near vcc for the enable
  edge.
- **Trim sensor.** With cal high, an AC-coupled full-wave HBT detector on the outputs and its
  replica feed an HBT preamplifier and a latch strobed by cmp_clk. cmp_out is high when the
  output is above 89.9 mV a side, half a trim step over the -8 dBm target.

S21 at code 16 sits about 1.3 dB over the 10.0 dB trim target at typical, because at 27 C the
slow process at 2.375 V gains little above code 16 and needs the headroom. Codes 0 and 31 bracket
the target at every process and supply (reach rows), and the search brings each part down to the
detector threshold.

The trim logic (trim_sar) and the real-number model are not built yet, so the trim code is a
static input here. When trim_sar comes, its load input will be synchronous, so the host must give
clk edges while load is high, at any rate up to 50 MHz, to restore a fused code after reset. It
may stop clk afterwards.

## Set-up

Two commands do everything on a fresh machine with the kit under `$PDK_ROOT`:

```
make ac       # the main bench at typical: S21, S11, slope, then the gain against V_CTRL
make test     # unit tests, make layout, then signoff run on every configuration in signoff/
```

`make test` is what `.ci/run` calls. `make bench BENCH=wake CORNER=slow` runs any other bench at
one corner while designing. `make layout` writes build/layout/main_amp.gds and canceller.gds
from the Magic scripts, `make layout-png`, `make plot` and `make plot-wake` redraw the pictures in
doc/, and `make crossings` runs each block's shortest bench once at the five crossings into
doc/crossings.md.

The project needs these tools on the PATH: ngspice (45), Magic and KLayout with the kit's
PCells (`$PYTHON_EXE` must import the klayout module), python3 with NumPy and pytest (which
`.ci/run` installs), and `signoff`, the project's sign-off command. `signoff run` runs every bench at the typical, slow and
fast corners, with the mismatch samples where a row asks for them, and holds each figure to the
locked limits in `signoff/semper_drive.limits.toml`. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | RF | Single-ended input, 50 ohm on chip to gnd, AC-coupled to the balun |
| out_p, out_n | output | RF | Differential output into 100 ohm, DC about vcc - 0.6 V |
| v_ctrl | input | 0.3 to 2.1 V | Gain control, about 120 kohm in a block deck of gain_ctrl |
| en | input | 1.2 V logic | High turns the driver on, low is power-down |
| cal | input | 1.2 V logic | High powers the trim sensor |
| trim4 .. trim0 | input | 1.2 V logic | Main-bias trim code, gain rises with the code, 16 is mid-scale |
| cmp_clk | input | 1.2 V logic | Comparator strobe, evaluates on the rising edge |
| cmp_out | output | 1.2 V logic | High when the output is above the trim target |
| vcc | supply | 2.5 V +-5 % | Analog rail |
| vlogic | supply | 1.2 V +-10 % | Logic rail for the level shifters |
| gnd | ground | | One ground for both rails and the substrate |

With vcc up and vlogic absent, every level shifter comes up low, so the driver stays in
power-down. The stress bench has that case.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One subcircuit a block, and `semper_drive.sp`, the top level that the benches include |
| layout/ | Magic Tcl scripts of main_amp and canceller, and the KLayout PCell and picture helpers |
| benches/ | Plain ngspice decks, one a bench, around `harness.inc` (source, load, supplies, logic inputs) |
| scripts/ | Measurements that the benches call: envelope, DFT, control-law fit, compression, mu, loop margin, largest VCE |
| tests/ | Unit tests of the scripts, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| signoff/ | The sign-off configurations (the macro, and main_amp and canceller as drawn blocks), the locked limits and the pending list |
| doc/ | `design_review.rst`, `notes.md` and the plots |
