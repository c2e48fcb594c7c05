# SEMPER-DRIVE

SEMPER-DRIVE is a 5.2 GHz variable-gain driver for the transmit chain of a Wi-Fi access point,
built as a hard macro on IHP SG13G2. A single-ended 50 ohm input is split by an active balun and
amplified by a differential CE-CB cascode into a 100 ohm load. A cross-coupled canceller pair,
driven from the same balun outputs, injects an antiphase current into the cascode's emitter
nodes. V_CTRL moves current from the canceller tail to the main tail, so the output follows an
exponential of V_CTRL and the gain in dB is linear in V_CTRL. The driver powers down between
packets, and the specification asks for final gain within 100 ns of en, which this first cut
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

All figures below come from the schematic (transistor level, with junction areas and estimated
wire loads) in ngspice, at trim code 16 with cal low. The tt column is 2.5 V and 27 C, and the
worst of the three CI corners is given beside it. Nothing here is extracted yet. A run writes the
whole table to `build/signoff/semper_drive/spec/table.md`, and open rows are listed in
`signoff/pending`.

| Figure | Bench | tt | Worst corner | Limit | Status |
|---|---|---|---|---|---|
| Maximum-gain S21 at 5.2 GHz | ac | 11.29 dB | 10.13 dB (slow) | at least 6 dB | met |
| Gain-control range, 30 mismatch samples a corner | gcr | 23.06 dB (least sample) | 22.93 dB (slow) | at least 20 dB | met |
| Control slope over the central 18 dB | ac | 59.7 mV/dB | 55.5 to 64.0 mV/dB | 45 to 85 mV/dB | met |
| dB-linearity error | ac | 0.035 dB | 0.098 dB (slow) | at most 1.5 dB | met |
| Output P1dB at maximum gain (slow, 2.375 V, 85 C) | p1db | | -1.51 dBm | at least -4 dBm | met |
| Wake-up to within 0.5 dB | wake | 108.5 ns | 138.3 ns (slow) | at most 100 ns | missed, pending |
| Supply power at maximum gain | supply | 63.97 mW | | at most 80 mW | met |
| Power-down current at 85 C | supply | 1.88 uA | 2.20 uA (fast) | at most 5 uA | met |
| Largest HBT collector-emitter voltage | stress | 1.330 V | 1.413 V (fast) | at most 1.5 V | met |
| Whole circuit, power-down to gain | system | 10.92 dB | 9.67 dB (slow) | at least 6 dB | met |
| Least mu, 0.1 to 20 GHz | stab | 1.333 | 1.298 (slow) | at least 1 | met |
| Reference-loop phase margin | stab | 66.5 deg | 66.4 deg (slow) | at least 45 deg | met |
| Bias start-up after a 1 us ramp | startup | 0 ns | 46.2 ns (slow) | at most 1000 ns | met |
| Input return loss (stretch) | ac | -27.7 dB | -22.1 dB (slow) | at most -10 dB | met |
| Noise figure (stretch, estimated from .noise) | noise | 13.8 dB | 14.2 dB (fast) | at most 8 dB | missed |
| cmp_out, output 4 dB under the trim target (project row) | sensor | 0.00 V | 0.00 V | -0.05 to 0.1 V | met |
| cmp_out, output 4 dB over the trim target (project row) | sensor | 1.20 V | 1.08 V (slow, vlogic 1.08 V) | at least 0.9 V | met |

The figures come from the `signoff run` of 23 December 2026 on the schematic, read from its
`build/signoff/semper_drive/spec/values.csv`. The sensor rows come from the `.ci/run` on a clean
clone that followed it, which gave the same value for every other row. A start-up of 0 ns means that the PTAT core had
settled before vcc reached 90 % of its ramp. The trim, model, logic and flow rows are not built
yet. That run took 30 minutes of wall time on 8 cores. The whole `.ci/run` on a clean clone,
with the sensor bench added, took 1912 s (32 minutes) for `make test` on the same 8 cores,
against the plan's estimate of under 20 minutes. The wake bench, 300 ns of transient at three
control voltages, is the longest single run.

![S21 against V_CTRL at the three corners](doc/gain_vs_vctrl.png)

The plot is made by `make plot` (`scripts/plot_gain.py`, which needs matplotlib) from the ac
bench's sweeps of the same run.

## How it works

- **Balun.** rf_in is terminated by 50 ohm of rppd and AC-coupled to one base of an
  emitter-coupled npn13G2 pair. The other base is AC-grounded. The collectors carry 40 ohm loads
  under a diode-connected npn13G2, so the balun's common-mode drop holds at the microamp currents
  of an enable edge.
- **Main pair and canceller.** Both CE pairs have 32 emitters a side and the same coupling
  (5 pF, 2 kohm to v_ce). The main pair's collectors go to the cascode emitters xp and xn, the
  canceller's go to the opposite ones, and one CB cascode pair into 60 ohm loads serves both.
- **Gain law.** gain_ctrl sets the main tail I_M = I_T(1+e)/2 and the canceller tail
  I_C = I_T(1-e)/2 with e = min(1, exp((V_CTRL - V_knee)/V_g)), V_knee = 0.78 vcc and
  V_g set by an rppd over rsil scaler for 60 mV/dB. The output current is I_T e and
  I_M + I_C stays at I_T, so the supply current and the load drop do not move with gain.
- **Tails.** Both tails are 20 units of sg13_hv NMOS against a one-unit reference in gain_ctrl.
  HBT tails were tried first and failed the gain-control range under mismatch, because the kit
  draws each HBT instance's area with 10 % sigma whatever its size.
- **Bias and trim.** A PTAT core with start-up feeds the trim DAC, which scales I_T by
  0.70 + code/52, and regulated lines for the cascode (2 V_BE + 0.25 V), the CE bases
  (V_BE + 0.45 V) and the balun bases (V_BE + 0.65 V). In power-down one rppd string parks the
  lines at 0.72, 0.40 and 0.65 of vcc, with capacitors to vcc and gnd in the same ratios so the
  parked lines follow a supply ramp.
- **Trim sensor.** With cal high, an AC-coupled full-wave HBT detector on the outputs and its
  replica feed an HBT preamplifier and a latch strobed by cmp_clk. cmp_out is high when the
  output is above the trim target of 100 mV a side.

The trim logic (trim_sar) and the real-number model are not built yet, so the trim code is a
static input here. When trim_sar comes, its load input will be synchronous, so the host must give
clk edges while load is high, at any rate up to 50 MHz, to restore a fused code after reset. It
may stop clk afterwards.

## Set-up

Two commands do everything on a fresh machine with the kit under `$PDK_ROOT`:

```
make ac       # the main bench at typical: S21, S11, slope, then the gain against V_CTRL
make test     # unit tests of the measurement scripts, then signoff run on signoff/semper_drive.toml
```

`make test` is what `.ci/run` calls. `make bench BENCH=wake CORNER=slow` runs any other bench at
one corner while designing.

The project needs these tools on the PATH: ngspice (45), python3 with NumPy and pytest (which
`.ci/run` installs), and
`signoff`, the project's sign-off command. `signoff run` runs every bench at the typical, slow and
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
power-down. The stress bench has that case, where the vcc current settles to 3.7 to 4.3 uA.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One subcircuit a block, and `semper_drive.sp`, the top level that the benches include |
| benches/ | Plain ngspice decks, one a bench, around `harness.inc` (source, load, supplies, logic inputs) |
| scripts/ | Measurements that the benches call: envelope, DFT, control-law fit, compression, mu, loop margin, largest VCE |
| tests/ | Unit tests of the scripts, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | `design_review.rst` and `notes.md` |
