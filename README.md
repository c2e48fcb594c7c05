# SEMPER-DRIVE

SEMPER-DRIVE is a 5.2 GHz variable-gain driver for the transmit chain of a Wi-Fi access point,
built as a hard macro on IHP SG13G2. A single-ended 50 ohm input is split by an active balun and
amplified by a differential CE-CB cascode into a 100 ohm load. A cross-coupled canceller pair,
driven from the same balun outputs, injects an antiphase current into the cascode's emitter
nodes. V_CTRL moves current from the canceller tail to the main tail, so the output follows an
exponential of V_CTRL and the gain in dB is linear in V_CTRL. The driver powers down between
packets and returns to its final gain within 100 ns of en. A diode detector and a latched
comparator on the output let a 5-bit successive-approximation search trim the main bias at test.

The feedforward-cancellation topology follows Kim, "Monolithic SiGe HBT Feedforward Variable Gain
Amplifiers for 5 GHz Applications", ETRI Journal, 2006, Section II.

```
rf_in -[50 ohm]-+-C- balun --+--> main pair (CE) --+ cascode (CB) --+--> out_p / out_n
                gnd          +--> canceller pair --+ (crossed)      +--> detector -> comparator -> cmp_out
v_ctrl -> gain_ctrl -> I_M, I_C tails         en, cal, trim[4:0], cmp_clk -> level_up -> bias, trim_dac
```

## Results at typical

All figures below come from the schematic (transistor level, with junction areas and estimated
wire loads) in ngspice at tt, 2.5 V and 27 C, at trim code 16 with cal low, in the run of
`make test` named beside each. Nothing here is extracted yet. Rows at the slow and fast
corners are in `build/signoff/semper_drive/spec/table.md` after a run, and open rows are listed
in `signoff/pending`.

RESULTS_TABLE

## Set-up

Two commands do everything on a fresh machine with the kit under `$PDK_ROOT`:

```
make ac       # the main bench at typical: S21, S11, slope, then the gain against V_CTRL
make test     # unit tests of the measurement scripts, then signoff run on signoff/semper_drive.toml
```

`make test` is what `.ci/run` calls. `make bench BENCH=wake CORNER=slow` runs any other bench at
one corner while designing.

The project needs these tools on the PATH: ngspice (45), python3 with NumPy and pytest, and
`signoff`, the project's sign-off command. `signoff run` runs every bench at the typical, slow and
fast corners, with the mismatch samples where a row asks for them, and holds each figure to the
locked limits in `signoff/semper_drive.limits.toml`. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | RF | Single-ended input, 50 ohm on chip to gnd, AC-coupled to the balun |
| out_p, out_n | output | RF | Differential output into 100 ohm, DC about vcc - 0.6 V |
| v_ctrl | input | 0.3 to 2.1 V | Gain control, about 120 kohm |
| en | input | 1.2 V logic | High turns the driver on, low is power-down |
| cal | input | 1.2 V logic | High powers the trim sensor |
| trim4 .. trim0 | input | 1.2 V logic | Main-bias trim code, gain rises with the code, 16 is mid-scale |
| cmp_clk | input | 1.2 V logic | Comparator strobe, evaluates on the rising edge |
| cmp_out | output | 1.2 V logic | High when the output is above the trim target |
| vcc | supply | 2.5 V +-5 % | Analog rail |
| vlogic | supply | 1.2 V +-10 % | Logic rail for the level shifters |
| gnd | ground | | One ground for both rails and the substrate |

With vcc up and vlogic absent, every level shifter comes up low, so the driver stays in
power-down.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One subcircuit a block, and `semper_drive.sp`, the top level that the benches include |
| benches/ | Plain ngspice decks, one a bench, around `harness.inc` (source, load, supplies, logic inputs) |
| scripts/ | Measurements that the benches call: envelope, DFT, control-law fit, compression, mu, loop margin, largest VCE |
| tests/ | Unit tests of the scripts, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | `design_review.rst` and `notes.md` |
