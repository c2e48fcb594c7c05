# SEMPER-DRIVE

SEMPER-DRIVE is a 5.2 GHz variable-gain driver for the transmit chain of a Wi-Fi access point,
built as a hard macro on IHP SG13G2. A single-ended 50 ohm input is split by an active balun and
amplified by a differential CE-CB cascode into a 100 ohm load. A cross-coupled canceller pair,
driven from the same balun outputs, injects an antiphase current into the cascode's emitter
nodes. V_CTRL moves current from the canceller tail to the main tail, so the output follows an
exponential of V_CTRL and the gain in dB is linear in V_CTRL. The driver powers down between
packets and reaches final gain within 100 ns of en. A diode detector and a latched comparator on
the output let a 5-bit successive-approximation search trim the main bias at test.

The feedforward-cancellation topology follows Kim, "Monolithic SiGe HBT Feedforward Variable Gain
Amplifiers for 5 GHz Applications", ETRI Journal, 2006, Section II.

```
rf_in -[50 ohm]-+-C- balun --+--> main pair (CE) --+ cascode (CB) --+--> out_p / out_n
                gnd          +--> canceller pair --+ (crossed)      +--> detector -> comparator -> cmp_out
v_ctrl -> gain_ctrl -> I_M, I_C tails         en, cal, trim[4:0], cmp_clk -> level_up -> bias, trim_dac
```

## Results

The figures below come from the `.ci/run` of 25 December 2026 on a clean clone of commit 78febab
(empty HOME, 8 cores), with main_amp and canceller extracted from
their layouts and every other block on the schematic, at trim code 16 with cal low. The tt
column is 2.5 V and 27 C, and the worst of the three CI corners (or of the row's own conditions)
is given beside it with its margin to the limit. Open rows are listed in `signoff/pending` with
their reasons.

| Figure | Bench | tt | Worst corner | Limit | Margin | Status |
|---|---|---|---|---|---|---|
| Maximum-gain S21 at 5.2 GHz (extracted) | ac | 10.77 dB | 9.33 dB (slow) | at least 6 dB | 3.33 dB | met |
| Gain-control range, 30 mismatch samples a corner (extracted) | gcr | 23.72 dB | 23.10 dB (fast) | at least 20 dB | 3.10 dB | met |
| Gain-control range at typical without mismatch (project row, fault target) | gcr | 28.32 dB | 28.32 dB (tt) | at least 20 dB | 8.32 dB | met |
| Control slope over the central 18 dB | ac | 58.9 mV/dB | 52.1 mV/dB (slow) | 45 to 85 mV/dB | 7.1 mV/dB | met |
| dB-linearity error | ac | 0.039 dB | 0.133 dB (slow) | at most 1.5 dB | 1.367 dB | met |
| Common-mode margin, least of 0.3, 1.2 and 2.1 V (project row) | ac | 14.61 dB | 10.72 dB (slow) | at least 10 dB | 0.72 dB | met |
| Output P1dB at maximum gain (slow, 2.375 V, 85 C, extracted) | p1db |  | -1.84 dBm (slow temp=85) | at least -4 dBm | 2.16 dBm | met |
| Wake-up to within 0.5 dB from a settled power-down (extracted) | wake | 68.8 ns | 82.1 ns (slow) | at most 100 ns | 17.9 ns | met |
| Wake-up after an enabled period and a 2 us power-down, V_CTRL = 0.3 V, codes 16 and 23 (project row, extracted) | wake_gap |  | 65.8 ns (slow) | at most 100 ns | 34.2 ns | met |
| Largest overshoot after en (project stretch row) | wake | not known | not known | at most 1 dB |  | not settled with the time step |
| Supply power at maximum gain | supply | 67.5 mW | 67.5 mW (tt) | at most 80 mW | 12.5 mW | met |
| Power-down current at 85 C | supply | 2.15 uA | 2.72 uA (fast temp=85) | at most 5 uA | 2.28 uA | met |
| Largest HBT collector-emitter voltage, enable edges at V_CTRL = 2.1 and 0.3 V included | stress | 1.320 V | 1.428 V (fast) | at most 1.5 V | 0.072 V | met |
| Whole circuit, power-down to gain | system | 10.22 dB | 8.64 dB (slow) | at least 6 dB | 2.64 dB | met |
| Least mu, 0.1 to 20 GHz | stab | 1.181 | 1.161 (slow) | at least 1 | 0.161 | met |
| Least loop phase margin, every loop, codes 0, 16, 31 | stab | 65.1 deg | 60.4 deg (fast) | at least 45 deg | 15.4 deg | met |
| Least loop phase margin at fast and -40 C (project row) | stab |  | 60.8 deg (fast temp=-40) | at least 45 deg | 15.8 deg | met |
| V_CTRL sweep 0 V to vcc, points lost, fast, 2.375 V, -40 C (project row) | vsweep |  | 0 (fast temp=-40 vdd=2.375) | 0 | 0 | met |
| Bias start-up after a 1 us ramp | startup | 0 ns | 50 ns (slow) | at most 1000 ns | 950 ns | met |
| Reach of code 0 under the trim target, 27 C (project row) | reach | 2.94 dB | 1.09 dB (fast temp=27 vdd=2.625) | at least 0.5 dB | 0.59 dB | met |
| Reach of code 31 over the trim target, 27 C (project row) | reach | 2.32 dB | 0.68 dB (slow temp=27 vdd=2.375) | at least 0.5 dB | 0.18 dB | met |
| cmp_out for a 9.5 dB part at the tone (project row) | sensor | 0.00 V | 0.00 V (slow) | -0.05 to 0.1 V | 0.05 V | met |
| cmp_out for a 10.5 dB part at the tone (project row) | sensor | 1.20 V | 1.08 V (slow) | at least 0.9 V | 0.18 V | met |
| Sensor level error, lower tone (project row) | sensor | 0.005 dB | 0.005 dB (tt) | at most 0.1 dB | 0.095 dB | met |
| Sensor level error, upper tone (project row) | sensor | 0.002 dB | 0.017 dB (slow) | at most 0.1 dB | 0.083 dB | met |
| Comparator offset sigma, 30 samples a corner (project row) | comparator_offset | 0.339 mV | 0.380 mV (fast) | at most 0.6 mV | 0.220 mV | met |
| Input return loss (stretch, extracted) | ac | -28.2 dB | -22.3 dB (slow) | at most -10 dB | 12.3 dB | met |
| Noise figure (stretch, estimated from .noise) | noise | 13.5 dB | 13.9 dB (fast) | at most 8 dB |  | missed |

The drawn blocks pass their own configurations (signoff/main_amp.toml and
signoff/canceller.toml): zero DRC errors, LVS matched, and each block's own row at the three
corners. The planted layout fault (canceller collector wires swapped) is caught by LVS, and the
planted top-level fault (canceller inputs in the same phase) is caught by the gcr_nominal row.

The verdict for semper_drive was SIGNOFF OPEN: every row that failed is one of the nine rows of
the trim release (model, trim logic and flow), which are listed in `signoff/pending`. Nothing
here is signed off. `make test` took 2202 s of wall time and 177.7 CPU-minutes on 8 cores. That
is over the 115 CPU-minutes of the plan (ci_budget in `signoff/pending`), but it would fit CI's
120 minutes on 2 cores. The wake_gap bench is one run of about 18 minutes, and it started last, so
it set the wall time. The cost of each bench, from `scripts/ci_cost.py` (an analysis is cold when
its operating point needed gmin stepping; the others were seeded by a nodeset or continued from
the point before):

| Configuration | Bench | Runs | Analyses | Cold operating points | Seeded or continued | Newton iterations | Time points | CPU-minutes |
|---|---|---|---|---|---|---|---|---|
| canceller | block | 3 | 3 | 2 | 1 | 304 | 0 | 0.0 |
| main_amp | block | 3 | 3 | 3 | 0 | 492 | 0 | 0.0 |
| semper_drive | ac | 3 | 114 | 7 | 107 | 11347 | 0 | 6.5 |
| semper_drive | comparator_offset | 90 | 1260 | 90 | 1170 | 1012351 | 282317 | 7.3 |
| semper_drive | gcr | 91 | 182 | 182 | 0 | 243588 | 0 | 24.5 |
| semper_drive | noise | 3 | 3 | 3 | 0 | 3801 | 0 | 0.4 |
| semper_drive | p1db | 1 | 16 | 1 | 15 | 22189 | 4950 | 2.4 |
| semper_drive | reach | 6 | 12 | 12 | 0 | 14245 | 0 | 1.3 |
| semper_drive | sensor | 3 | 36 | 11 | 25 | 180753 | 39360 | 15.4 |
| semper_drive | stab | 4 | 360 | 52 | 308 | 75639 | 0 | 15.7 |
| semper_drive | startup | 3 | 3 | 3 | 0 | 28052 | 8528 | 2.8 |
| semper_drive | stress | 3 | 15 | 15 | 0 | 310968 | 88009 | 29.8 |
| semper_drive | supply | 4 | 12 | 12 | 0 | 29290 | 7728 | 2.4 |
| semper_drive | system | 3 | 3 | 3 | 0 | 127768 | 33846 | 11.7 |
| semper_drive | vsweep | 1 | 1 | 3 | 0 | 3808 | 0 | 0.4 |
| semper_drive | wake | 3 | 18 | 18 | 0 | 396256 | 102501 | 35.8 |
| semper_drive | wake_gap | 1 | 6 | 4 | 2 | 219353 | 60666 | 18.2 |
| semper_drive/faults/canceller_same_phase/run | gcr | 1 | 2 | 2 | 0 | 2582 | 0 | 0.3 |
| | every bench | | | | | | | 174.9 |
| | layout, drawn-block checks, unit tests and signoff | | | | | | | 2.8 |
| | whole run | | | | | | | 177.7 |

The crossings of the plan are run by `make crossings` (scripts/crossings.py, outside CI) into
the generated table doc/crossings.md.

![S21 against V_CTRL at the three corners](doc/gain_vs_vctrl.png)

The gain plot is made by `make plot` (`scripts/plot_gain.py`, which needs matplotlib) from the ac
bench's sweeps of a signoff run, and shows the CI run above. The wake envelope at each V_CTRL is
drawn by `scripts/plot_wake.py` (what `make plot-wake` runs on a local wake run) from the wake
bench at typical of the same CI run, extracted core. Its peak at 0.3 V changes with the time step (16.8 dB
at 10 ps and 13.0 dB at 3.85 ps in the wake deck at tt and code 16, with 57.5 and 55.6 ns to
settle), so the overshoot is not known (see the overshoot row).

![Wake-up envelope at typical](doc/wake_envelope.png)

The gain after V_CTRL steps from 2.1 V to 0.3 V and back at typical (extracted core) is drawn by
`make plot-step` (benches/vctrl_step.sp, a run outside CI, and `scripts/plot_step.py`). The plot
is from a run on the cells of 7b23fd6, before the floor kick and the sensor changes, and has not
been made again since. It settled within 0.5 dB 35.4 ns after the step down and 39.0 ns after
the step up.

![Gain after V_CTRL steps](doc/vctrl_step.png)

![main_amp layout](doc/main_amp_layout.png)

![canceller layout](doc/canceller_layout.png)

## How it works

- **Balun.** rf_in is terminated by 50 ohm of rppd and AC-coupled to one base of an
  emitter-coupled npn13G2 pair. The other base is AC-grounded. The tail has only four emitters
  (1 mA each, 4:1 from a 1 mA reference in bias), because its collector capacitance sets how much
  common mode the balun passes on. The collectors carry 52 ohm loads under a diode-connected
  npn13G2.
- **Main pair and canceller.** Both CE pairs have 32 emitters a side and the same coupling
  (5 pF, 2 kohm to v_ce). The main pair's collectors go to the cascode emitters xp and xn, the
  canceller's go to the opposite ones, and one CB cascode pair into 60 ohm loads serves both.
  Both cells are drawn in Magic (layout/), and every row simulates their extraction.
- **Gain law.** gain_ctrl sets the main tail I_M = I_T(1+e)/2 and the canceller tail
  I_C = I_T(1-e)/2 with e = min(e_max, exp((V_CTRL - V_knee)/V_g)), V_knee = 0.78 vcc and
  V_g set by an rppd over rsil scaler for 60 mV/dB. The output current is I_T e and
  I_M + I_C stays at I_T, so the supply current and the load drop do not move with gain. A floor
  current I_F keeps the canceller reference at N·max(I_R - I_E, I_F), so e_max = 1 - 2N·I_F/I_T
  and no converter line rests at zero current above the knee, and a follower keeps the
  exponential pair out of saturation. V_CTRL may sit anywhere from 0 V to vcc.
- **Tails and wake-up.** Both tails are 20 units of sg13_hv NMOS against a one-unit reference.
  I_T reaches the main reference through a copy of the fold that forms the canceller's remainder,
  so both tail lines pass the same stages and settle together at enable. Capacitors from a local
  edge start each line near its threshold. The clamp follower's gate carries 0.6 pF to gnd, so that
  its slow charge after en does not couple into the canceller line, and a 20 kohm bleed holds the
  exponential pair's emitters near their level until the reference loop closes.
- **Bias and trim.** A PTAT core with start-up feeds the trim DAC, which scales I_T by
  (20 + code)/36, and regulated lines for the cascode (2 V_BE + 0.25 V), the CE bases
  (V_BE + 0.45 V) and the balun bases (V_BE + 0.65 V). Every regulator and the converter's
  reference loop has its phase margin measured by double injection.
- **Power-down.** One rppd string parks v_cas, v_ce and v_bal at 0.75, 0.40 and 0.50 of vcc, with
  capacitors to vcc and gnd so that v_cas and v_bal follow a supply ramp. The balun tail follows
  v_bal through a 4 Mohm sink, one small-current V_BE under it. The balun's load diode is opened
  and its node held on v_cas, because at nanoamps the diode would leave the collectors near vcc
  for the enable edge. At disable these switches change over only once a sense device on the
  tail base line sees the balun tail off, so the balun never draws its 4 mA from v_cas.
- **Trim sensor.** With cal high, an AC-coupled full-wave HBT detector on the outputs and its
  replica feed a two-stage MOS preamplifier and a latch strobed by cmp_clk. cmp_out is high when
  the output is above the output that a part with 10.0 dB of small-signal S21 gives at the
  tester's -18 dBm tone, compression included (about -8.3 dBm), by about half a trim step. The replica's base
  offset is a V_BE/R current through R_th, because the detector's output for a fixed amplitude
  falls with temperature and a PTAT offset moved the trip point by -2.3 to +1.5 dB over
  -40 to 85 C.

S21 at code 16 sits about 0.8 dB over the 10.0 dB trim target at typical (extracted), because at
27 C the slow process at 2.375 V gains little above code 16 and needs the headroom. Codes 0 and
31 bracket the target at every process and supply (reach rows), and the search brings each part
down to the detector threshold. The DAC's steps reach 0.28 to 0.32 dB at the low codes where fast
parts land. A DAC with steps under 0.25 dB everywhere was built and measured (design notes, Trim
accuracy), but with it a cold operating point of the stab bench was lost, so it is not in the
cells yet.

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
from the Magic scripts, `make layout-png`, `make plot`, `make plot-wake` and `make plot-step` redraw the pictures in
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
| v_ctrl | input | 0 V to vcc | Gain control, dB-linear from 0.3 to 2.1 V, about 120 kohm in a block deck of gain_ctrl |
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
