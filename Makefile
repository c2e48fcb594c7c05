SIGNOFF ?= signoff
CONFIG := signoff/semper_drive.toml
CORNER ?= tt

.PHONY: test unit signoff ac bench plot plot-wake

# Unit tests of the measurement scripts, then every check of the sign-off configuration.
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# The main bench at one corner, then its gain against V_CTRL.
ac:
	$(SIGNOFF) sim $(CONFIG) ac --corner $(CORNER)
	@echo "V_CTRL (V)  S21 (dB)"
	@cat build/signoff/semper_drive.sim.ac/spec/ac/$(CORNER)/ac_sweep.txt | tail -n +2

# Any other bench while designing: make bench BENCH=wake CORNER=slow
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# S21 against V_CTRL at the three corners, from the sweeps of the last signoff run.
plot:
	python3 scripts/plot_gain.py doc/gain_vs_vctrl.png \
	  tt build/signoff/semper_drive/spec/ac/tt/ac_sweep.txt \
	  slow build/signoff/semper_drive/spec/ac/slow/ac_sweep.txt \
	  fast build/signoff/semper_drive/spec/ac/fast/ac_sweep.txt

# Output envelope after en at each V_CTRL, from the last wake run at typical.
plot-wake:
	python3 scripts/plot_wake.py doc/wake_envelope.png build/signoff/semper_drive.sim.wake/spec/wake/tt 10e-9 \
	  "Wake-up from power-down at typical, schematic"
