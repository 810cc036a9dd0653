# Insphase

SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/insphase.toml
SWEEP_OUT := build/sweep
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= 8

.PHONY: lo test measure-tests signoff layout layout-png rotation fbb-compare crossings mismatch flow model-params datasheet-plots clean

# Whole circuit at typical, at the bench's five points
lo: layout
	$(SIGNOFF) sim $(CONFIG) lo --corner tt --samples 0 --out $(SWEEP_OUT)/lo

# Measurement tests, the drawn core, every sign-off configuration and the pending list
test: layout
	tclsh tests/all.tcl

measure-tests:
	tclsh tests/run.tcl

signoff: layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/qvco_core.toml

# Drawn core from the kit's device generators, extracted with its fingers merged
# Magic exits 0 after a script error, so the old views are removed first and the
# missing GDS stops the build instead of an extraction of stale views
layout:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/qvco_core.tcl </dev/null
	@test -f build/layout/qvco_core.gds || { echo "layout: layout/qvco_core.tcl stopped before writing its GDS" >&2; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null
	tclsh scripts/merge_fingers.tcl build/pex/qvco_core_fingers.spice build/pex/qvco_core.spice \
		spice/qvco_core.spice qvco_core

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/qvco_core.gds build/layout/qvco_core_row.txt doc/layout.png

# Kick on tank Q with the other sign; lag_deg must stay near 90 (I leading Q).
# The rows of the other points read as missed at this one point, so the status is ignored.
rotation: layout
	-$(SIGNOFF) sim $(CONFIG) lo --corner tt --samples 0 --at code=8 --at tune=0.5 \
		--at kick_tank=1 --at kick_sign=-1 --at tank_i_extra=0 --at q_load_extra=0 --out $(SWEEP_OUT)/rotation

# Start-up and lo at the slow corners, code 15 and maximum tune, with the wells forward-biased,
# tied to vss, and tied to vss with the pair gates raised to TIED_GATE (a ladder tap or a
# fraction of vdd, drawn into a copy of the bias cell in build/fbb), and lo at ff_cold, codes
# 0 and 15 at both ends of the tune range, for the stress of the design and the raised copy.
# Single points miss the rows of other points, so each run's status is ignored. The script
# prints the tables with any missing run or figure marked, and then fails on it.
TIED_GATE ?= vbg
fbb-compare: layout
	rm -rf $(SWEEP_OUT)/fbb $(SWEEP_OUT)/fbb_logs build/fbb
	mkdir -p $(SWEEP_OUT)/fbb $(SWEEP_OUT)/fbb_logs
	tclsh scripts/raised_gate_bias.tcl $(TIED_GATE) build/fbb
	$(SIGNOFF) validate build/fbb/insphase.toml
	{ for corner in ss_cold ss_hot; do \
		for bias in fbb vss raised; do \
			for bench in lo startup; do echo $$bench $$corner $$bias 15 1; done; \
		done; \
	done; \
	for bias in fbb raised; do \
		for code in 0 15; do \
			for tune in 0 1; do echo lo ff_cold $$bias $$code $$tune; done; \
		done; \
	done; } | xargs -P $(JOBS) -L 1 sh -c ' \
		config=$(CONFIG); tied=1; \
		if [ $$2 = raised ]; then config=build/fbb/insphase.toml; fi; \
		if [ $$2 = fbb ]; then tied=0; fi; \
		name=$${0}_$${1}_$${2}_code$${3}_tune$$4; \
		echo "fbb-compare: $$name"; \
		$(SIGNOFF) sim $$config $$0 --corner $$1 --samples 0 \
			--at code=$$3 --at tune=$$4 --at wells_tied=$$tied --at tank_i_extra=0 --at q_load_extra=0 \
			--out $(SWEEP_OUT)/fbb/$$name > $(SWEEP_OUT)/fbb_logs/$$name.log 2>&1; true'
	tclsh scripts/fbb_compare.tcl $(SWEEP_OUT)/fbb

# Corners that CI leaves out, each block's shortest bench once
crossings: layout
	mkdir -p $(SWEEP_OUT)
	-$(SIGNOFF) sim sweeps/crossings.toml lo startup body -j $(JOBS) --out $(SWEEP_OUT)/crossings \
		2>&1 | tee $(SWEEP_OUT)/crossings.log
	tclsh scripts/crossings_doc.tcl $(SWEEP_OUT)/crossings.log $(SWEEP_OUT)/crossings/spec/table.md \
		doc/crossings.md

# Mismatch seeds on the extracted core: 48 at typical, codes 0 and 15, and 16 at ss_hot, code 15
mismatch: layout
	mkdir -p $(SWEEP_OUT)
	-$(SIGNOFF) sim sweeps/mismatch.toml lo -j $(JOBS) --out $(SWEEP_OUT)/mismatch \
		2>&1 | tee $(SWEEP_OUT)/mismatch.log
	tclsh scripts/mismatch_stats.tcl $(SWEEP_OUT)/mismatch/spec/lo

# Model parameters at the five corners, into model/params
# The bench fails on its drift figure while a parameter file is missing, so the status is
# ignored here and the script fails instead on any corner whose fit was not printed.
model-params: layout
	mkdir -p $(SWEEP_OUT)
	-$(SIGNOFF) sim $(CONFIG) model --samples 0 -j 2 --out $(SWEEP_OUT)/model \
		2>&1 | tee $(SWEEP_OUT)/model.log
	tclsh scripts/model_params.tcl $(SWEEP_OUT)/model/spec/model model/params

# Stock OpenROAD flow on the band-select logic
flow:
	tclsh flow/run.tcl build/flow

# Datasheet plots from a finished sign-off run: the model bench's frequency grid at tt,
# swing from values.csv and the start-up waveform at ss_cold, and the quadrature error's
# spread from a finished make mismatch
SIGNOFF_SPEC ?= build/signoff/insphase/spec
MISMATCH_SPEC ?= $(SWEEP_OUT)/mismatch/spec
datasheet-plots:
	tclsh scripts/datasheet_plots.tcl mismatch $(MISMATCH_SPEC)/lo doc/mismatch.png
	tclsh scripts/datasheet_plots.tcl frequency $(SIGNOFF_SPEC)/model/tt/grid_fresh/grid.txt doc/frequency.png
	tclsh scripts/datasheet_plots.tcl corners $(SIGNOFF_SPEC)/values.csv doc/corners.png
	tclsh scripts/datasheet_plots.tcl startup $(SIGNOFF_SPEC)/startup/ss_cold_code_15_tune_1/wave.txt doc/startup.png

clean:
	rm -rf build
