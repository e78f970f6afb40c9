SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGIC ?= magic
CONFIG := signoff/jurma.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := jurma_ota jurma_sc1 jurma_chop

.PHONY: all gmid layout extract layout-png stage2-drive mod model plots test pytest signoff step switches noise numerics sweep clean

all: mod model

# GM/ID TABLES
gmid: build/gmid/tt/nfet_01v8_l1.csv

build/gmid/tt/nfet_01v8_l1.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid

# LAYOUT
# Magic exits 0 after a script error, so each GDS is removed first and must exist afterwards.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1
	test -s $@ || { cat build/layout/$*.log; echo "layout: $@ was not written"; exit 1; }

# Magic's capacitance extraction, with parallel fingers merged for simulation
extract: layout
	$(SIGNOFF) extract signoff/first_integrator.toml --out build/signoff/extract --to build/extracted
	for cell in $(DRAWN); do \
		$(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/extracted/merged/$$cell.spice || exit 1; \
	done

# generated from the built GDS and committed with their generator
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/jurma_ota.gds doc/jurma_ota_layout.png \
		--title "jurma_ota as drawn by layout/jurma_ota.tcl (make layout-png)"
	$(PYTHON_EXE) scripts/layout_png.py build/layout/jurma_sc1.gds doc/jurma_sc1_layout.png \
		--title "jurma_sc1 as drawn by layout/jurma_sc1.tcl (make layout-png)"
	$(PYTHON_EXE) scripts/layout_png.py build/layout/jurma_chop.gds doc/jurma_chop_layout.png \
		--title "jurma_chop as drawn by layout/jurma_chop.tcl (make layout-png)"

# STAGE-2 BENCH DRIVE
stage2-drive:
	PYTHONPATH=. $(PYTHON) scripts/stage2_drive.py

# MAIN JOB
# the whole modulator at tt for the three input levels
mod: gmid extract
	$(SIGNOFF) sim $(CONFIG) mod_dc --corner tt --at incm=0.9 --samples 0

# the block runs, the real-number model, the trim procedure and the spectra at tt
model: gmid extract
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0

# PLOTS
# generated from the main job's +0.5 FS run and committed with their generator
plots: mod
	PYTHONPATH=. $(PYTHON) scripts/plot_mod.py build/signoff/jurma.sim.mod_dc/spec/mod_dc/tt_incm_0.9_level_0.5/mod_dc.dat \
		--title "mod_dc at tt, +0.5 FS, extracted first integrator (make plots)" --out doc/mod_dc_tt.png

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run, and the target fails if any of them did. The configurations run at
# the same time, and each one's output is printed whole when all have ended. They share the
# machine's cores, 5 in 8 to jurma and the rest to crossed, about as their CPU times stand (387
# and 167 CPU-minutes of ngspice in the CI run of 08271ed), so that one run goes on each core: 16
# runs at once on 8 cores cost each run a fifth more CPU than 8 at once, and 6 and 3 in 8 stretched
# every run by sharing 8 cores among 9 (doc/runs/ci_budget.md). first_integrator's few short runs
# take one more.
SIGNOFF_ORDER := signoff/jurma.toml $(filter-out signoff/jurma.toml,$(CONFIGS))
CORES ?= $(shell nproc)
JURMA_JOBS := $(shell echo $$(( ($(CORES) * 5 + 4) / 8 )))
CROSSED_JOBS := $(shell echo $$(( $(CORES) > $(JURMA_JOBS) ? $(CORES) - $(JURMA_JOBS) : 1 )))

signoff: gmid extract
	mkdir -p build/logs
	status=0; pids=""; \
	for config in $(SIGNOFF_ORDER); do \
		case $$config in \
			signoff/jurma.toml) jobs=$(JURMA_JOBS) ;; \
			signoff/crossed.toml) jobs=$(CROSSED_JOBS) ;; \
			*) jobs=1 ;; \
		esac; \
		$(SIGNOFF) run $$config -j $$jobs > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
		sleep 2; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_ORDER); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# RECORDED RUNS
# results, failures too, are copied into doc/runs/
# int1_step runs on the extracted first integrator, at ss_cold with the summing nodes at their highest
step: extract
	$(SIGNOFF) sim $(CONFIG) int1_step --corner ss_cold --at incm=0.8 | tee doc/runs/int1_step_ss_cold_incm_0.8.txt
	$(SIGNOFF) sim $(CONFIG) int1_step --corner ff_hot | tee doc/runs/int1_step_ff_hot.txt

# on-resistance of each kind of switch over the levels it passes, gates fully driven
SWITCHES := chop_input=nfet_01v8_lvt:4/0.15 \
	former_chop_input=nfet_01v8:2/0.15 \
	chop_output=nfet_01v8_lvt:4/0.15x2+pfet_01v8_lvt:4/0.35x4 \
	sc1_sampling=nfet_01v8_lvt:4/0.15+pfet_01v8_lvt:8/0.35 \
	top_plate=nfet_01v8:4/0.15 \
	top_plate_vcmi=nfet_01v8:2/0.5 \
	sc2_reference=nfet_01v8_lvt:2/0.15+pfet_01v8_lvt:4/0.35

switches:
	$(PYTHON) scripts/switch_resistance.py --corner ss_cold --from -0.1 --to 1.4 $(SWITCHES) | tee doc/runs/switch_resistance_ss_cold.txt
	$(PYTHON) scripts/switch_resistance.py --corner tt --from -0.1 --to 1.4 $(SWITCHES) | tee doc/runs/switch_resistance_tt.txt

# ss_hot is a corner of the crossed configuration only. signoff sim shortens its line after some
# thirty figures, so every figure line of the deck's log is added below it.
noise:
	$(SIGNOFF) sim $(CONFIG) ota_noise --corner tt --schematic --out build/noise/tt | tee doc/runs/ota_noise_tt.txt
	grep -E '^[a-z0-9_]+ = ' build/noise/tt/spec/ota_noise/tt/run.log >> doc/runs/ota_noise_tt.txt
	$(SIGNOFF) sim signoff/crossed.toml ota_noise --corner ss_hot --schematic --out build/noise/ss_hot \
		| tee doc/runs/ota_noise_ss_hot.txt
	grep -E '^[a-z0-9_]+ = ' build/noise/ss_hot/spec/ota_noise/ss_hot/run.log >> doc/runs/ota_noise_ss_hot.txt

# mod_dc at tt and ff_cold against a reference at tight tolerances, once for each time-step option
numerics: gmid extract
	PYTHONPATH=. $(PYTHON) -m jurma.numerics --jobs 3

# mod_dc at ss_hot and ff_cold over the DC window, and at ss_cold and ff_hot at both input
# common-mode ends; SWEEP_RUNS picks some runs by name, for example ss_hot_level_0.5
sweep: gmid extract
	PYTHONPATH=. $(PYTHON) -m jurma.sweep --jobs 3 $(if $(SWEEP_RUNS),--only $(SWEEP_RUNS) --record build/sweep/sweep.md)

clean:
	rm -rf build
