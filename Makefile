SIGNOFF ?= signoff
CONFIG := signoff/semper_drive.toml
CORNER ?= tt
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := main_amp canceller

.PHONY: test unit signoff ac bench plot plot-wake plot-step crossings layout layout-png

# Unit tests of the measurement scripts, the drawn cells, then every sign-off configuration.
test: unit layout signoff

unit:
	python3 -m pytest -q tests

signoff:
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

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

# Each block's shortest bench once at the five crossings, outside CI, into doc/crossings.md.
crossings:
	python3 scripts/crossings.py 6

# Drawn cells: the KLayout PCells first, then each cell's Magic script, then EXTBlock over rppd.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/devices.done: layout/pcells.py
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/pcells.py devices build/layout
	touch $@

build/layout/%.gds: layout/%.tcl layout/common.tcl build/layout/devices.done
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/pcells.py extblock $@

# Pictures of the drawn cells for the documents.
layout-png: layout
	for cell in $(DRAWN); do \
	  klayout -zz -r layout/render_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

# Output envelope after en at each V_CTRL, from the last wake run at typical.
plot-wake:
	python3 scripts/plot_wake.py doc/wake_envelope.png build/signoff/semper_drive.sim.wake/spec/wake/tt 2e-9 \
	  "Wake-up from power-down at typical, extracted core"

# Gain settling after V_CTRL steps from 2.1 V to 0.3 V and back at typical, a run outside CI.
plot-step:
	$(SIGNOFF) sim $(CONFIG) vctrl_step --corner tt
	python3 scripts/plot_step.py doc/vctrl_step.png "Gain after V_CTRL steps at typical, extracted core" \
	  tt=build/signoff/semper_drive.sim.vctrl_step/spec/vctrl_step/tt/vctrl_step.txt
