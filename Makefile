SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/jurma.toml
LEVELS := -0.5 0 0.5

.PHONY: all gmid mod plots test pytest signoff step noise clean

all: mod

# GM/ID TABLES
gmid: build/gmid/tt/nfet_01v8_l1.csv

build/gmid/tt/nfet_01v8_l1.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid

# MAIN JOB
# the whole modulator at tt for the three input levels
mod: gmid
	$(SIGNOFF) sim $(CONFIG) mod_dc --corner tt --at incm=0.9

# PLOTS
# generated from the main job's +0.5 FS run and committed with their generator
plots: mod
	PYTHONPATH=. $(PYTHON) scripts/plot_mod.py build/signoff/jurma.sim.mod_dc/spec/mod_dc/tt_incm_0.9_level_0.5/mod_dc.dat \
		--title "mod_dc at tt, +0.5 FS, schematic (make plots)" --out doc/mod_dc_tt.png

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gmid
	$(SIGNOFF) run $(CONFIG)

# RECORDED RUNS
# results, failures too, are copied into doc/runs/
step:
	$(SIGNOFF) sim $(CONFIG) int1_step --corner ss_cold | tee doc/runs/int1_step_ss_cold.txt
	$(SIGNOFF) sim $(CONFIG) int1_step --corner ff_hot | tee doc/runs/int1_step_ff_hot.txt

noise:
	$(SIGNOFF) sim $(CONFIG) ota_noise --corner tt | tee doc/runs/ota_noise_tt.txt
	$(SIGNOFF) sim $(CONFIG) ota_noise --corner ss_hot | tee doc/runs/ota_noise_ss_hot.txt

clean:
	rm -rf build
