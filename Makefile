# NIPPER-BIAS

CONFIG  := signoff/nipper_bias.toml
CORNER  ?= tt
TEMP    ?=
VDD     ?=
BENCHES := op ac step span startup kick wake compliance budget model
OUT     := build/sim
KLAYOUT ?= klayout

# Drawn core, written to build/gds by make layout and checked by make rules
CORE       := nb_ssf nb_level
RULE_CELLS ?= $(CORE)

# Line figures under mismatch at the slow corners and at ff_hot, fixed seeds
# 1 to 20.
MC_BENCHES := ac step kick op
MC_FIGURES := ac.rout_ohm step.overshoot_pct ac.z_1mhz_ohm kick.kick_settle_ns op.vline_v
MC_CORNERS := ss_cold,ss_hot,ff_hot
MC_SAMPLES := 20

# The same with hs high at ss_cold, and the line's step between modes.
MC_HS_BENCHES := ac step kick
MC_HS_FIGURES := ac.rout_ohm step.overshoot_pct ac.z_1mhz_ohm kick.kick_settle_ns

# Short names map onto the locked corners; TEMP and VDD move the corner's own.
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_cold
corners   := tt ss_cold ss_hot ff_cold ff_hot ss_fastp_cold ss_fastp_hot ff_hot_lowv ff_slowp_hot_lowv ff_slowp_cold
SIGNOFF_CORNER := $(or $(corner_$(CORNER)),$(filter $(CORNER),$(corners)))
AT := $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD)) $(if $(HS),--at hs=$(HS))
CORNER_CHECK = test -n "$(SIGNOFF_CORNER)" || { echo "error: unknown corner '$(CORNER)'; use tt, ss, ff or one of: $(corners)" >&2; exit 2; }

SHELL := bash

# HS=1 runs the benches in high-speed mode. The model is fitted in low-power
# mode and mode_hs drives hs itself, so neither takes the parameter.
SIM_BENCHES := $(if $(HS),$(filter-out model,$(BENCHES)),$(BENCHES) mode_hs)

.PHONY: all sim mc modes record test signoff rules layout layout-png drc lvs pex model fault-model datasheet clean

all: test signoff

# The exit status says whether every bench ran and printed its figures. A
# missed row is printed by signoff sim and does not fail the target.
sim: layout
	@$(CORNER_CHECK)
	@rm -rf $(OUT) $(OUT).log $(OUT)_margin $(OUT)_margin.log && mkdir -p $(dir $(OUT))
	@set -o pipefail; failed=0; \
	signoff sim $(CONFIG) $(SIM_BENCHES) --corner $(SIGNOFF_CORNER) --samples 0 $(AT) --out $(OUT) 2>&1 | tee $(OUT).log; \
	status=$$?; \
	tclsh scripts/figures.tcl $(OUT) $(CONFIG) || failed=1; \
	tclsh scripts/check_runs.tcl $(OUT) $(OUT).log $$status $(CONFIG) $(SIM_BENCHES) || failed=1; \
	signoff sim $(CONFIG) margin --schematic --corner $(SIGNOFF_CORNER) --samples 0 $(AT) --out $(OUT)_margin 2>&1 \
	    | tee $(OUT)_margin.log; \
	status=$$?; \
	tclsh scripts/figures.tcl $(OUT)_margin $(CONFIG) schematic || failed=1; \
	tclsh scripts/check_runs.tcl $(OUT)_margin $(OUT)_margin.log $$status $(CONFIG) margin || failed=1; \
	exit $$failed

# Output mismatch at tt over the rows' own samples, then the line figures.
# Like sim, the exit status says whether every run ran and printed.
mc: layout
	@rm -rf build/mc build/mc.log build/mc_line build/mc_line.log build/mc_hs build/mc_hs.log build/mc_mode build/mc_mode.log
	@mkdir -p build
	@set -o pipefail; failed=0; \
	signoff sim $(CONFIG) mismatch --corner tt --out build/mc 2>&1 | tee build/mc.log; \
	status=$$?; \
	tclsh scripts/figures.tcl build/mc $(CONFIG) || failed=1; \
	tclsh scripts/check_runs.tcl build/mc build/mc.log $$status $(CONFIG) mismatch || failed=1; \
	signoff sim $(CONFIG) $(MC_BENCHES) --corner $(MC_CORNERS) --samples $(MC_SAMPLES) --out build/mc_line 2>&1 \
	    | tee build/mc_line.log; \
	status=$$?; \
	tclsh scripts/check_runs.tcl build/mc_line build/mc_line.log $$status $(CONFIG) $(MC_BENCHES) || failed=1; \
	tclsh scripts/mc_summary.tcl build/mc_line $(MC_SAMPLES) $(MC_FIGURES) || failed=1; \
	signoff sim $(CONFIG) $(MC_HS_BENCHES) --corner ss_cold --samples $(MC_SAMPLES) --at hs=1 --out build/mc_hs 2>&1 \
	    | tee build/mc_hs.log; \
	status=$$?; \
	tclsh scripts/check_runs.tcl build/mc_hs build/mc_hs.log $$status $(CONFIG) $(MC_HS_BENCHES) || failed=1; \
	tclsh scripts/mc_summary.tcl build/mc_hs $(MC_SAMPLES) $(MC_HS_FIGURES) || failed=1; \
	signoff sim $(CONFIG) mode_hs --corner ss_cold --samples $(MC_SAMPLES) --out build/mc_mode 2>&1 | tee build/mc_mode.log; \
	status=$$?; \
	tclsh scripts/check_runs.tcl build/mc_mode build/mc_mode.log $$status $(CONFIG) mode_hs || failed=1; \
	tclsh scripts/mc_summary.tcl build/mc_mode $(MC_SAMPLES) mode_hs.line_step_mv || failed=1; \
	exit $$failed

# Recovery from pd glitches and short pulses, slow pd edges and a release on the supply ramp at
# every corner, and from 1 ms powered down at ff_hot. Then pulses on hs, hs
# changed while the line carries 2 uA either way, and the start-up and a
# release of pd with hs held high from power-on. Outside CI; fails like sim.
MODE_BENCHES := mode_glitch mode_slow mode_ramp mode_spike mode_hs_pulse
MODE_HS_BENCHES := startup mode_glitch mode_ramp

modes: layout
	@rm -rf build/modes && mkdir -p build/modes
	@set -o pipefail; failed=0; \
	signoff sim $(CONFIG) $(MODE_BENCHES) --corner $(subst $(space),$(comma),$(corners)) --samples 0 -j 4 \
	    --out build/modes/corners 2>&1 | tee build/modes/corners.log; \
	status=$$?; \
	tclsh scripts/figures.tcl build/modes/corners $(CONFIG) || failed=1; \
	tclsh scripts/check_runs.tcl build/modes/corners build/modes/corners.log $$status $(CONFIG) $(MODE_BENCHES) || failed=1; \
	signoff sim $(CONFIG) mode_long --corner ff_hot --samples 0 --out build/modes/long 2>&1 | tee build/modes/long.log; \
	status=$$?; \
	tclsh scripts/figures.tcl build/modes/long $(CONFIG) || failed=1; \
	tclsh scripts/check_runs.tcl build/modes/long build/modes/long.log $$status $(CONFIG) mode_long || failed=1; \
	for load in 2u -2u; do \
	    signoff sim $(CONFIG) mode_hs --corner $(subst $(space),$(comma),$(corners)) --samples 0 -j 4 --at iload=$$load \
	        --out build/modes/load$$load 2>&1 | tee build/modes/load$$load.log; \
	    status=$$?; \
	    tclsh scripts/figures.tcl build/modes/load$$load $(CONFIG) || failed=1; \
	    tclsh scripts/check_runs.tcl build/modes/load$$load build/modes/load$$load.log $$status $(CONFIG) mode_hs || failed=1; \
	done; \
	signoff sim $(CONFIG) $(MODE_HS_BENCHES) --corner $(subst $(space),$(comma),$(corners)) --samples 0 -j 4 --at hs=1 \
	    --out build/modes/high 2>&1 | tee build/modes/high.log; \
	status=$$?; \
	tclsh scripts/figures.tcl build/modes/high $(CONFIG) || failed=1; \
	tclsh scripts/check_runs.tcl build/modes/high build/modes/high.log $$status $(CONFIG) $(MODE_HS_BENCHES) || failed=1; \
	exit $$failed

# Line under switched-capacitor kickback at tt and ss_cold: the model fit,
# 300 cycles on the model and the first 10 on the core. Too long for CI.
record: layout
	@rm -rf build/record build/record.log && mkdir -p build
	@set -o pipefail; tclsh model/record.tcl build/record 2>&1 | tee build/record.log

test:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

rules:
	@test -n "$(strip $(RULE_CELLS))" || { echo "error: RULE_CELLS is empty, nothing to check" >&2; exit 2; }
	@status=0; \
	for cell in $(RULE_CELLS); do \
	    gds=build/gds/$$cell.gds; \
	    echo "== $$gds"; \
	    if [ ! -f "$$gds" ]; then echo "error: $$gds is missing; run make layout first" >&2; status=1; continue; fi; \
	    $(KLAYOUT) -b -r layout/rules.py -rd gds=$$gds -rd cell=$$cell || status=1; \
	done; \
	exit $$status

# LAYOUT
# Magic draws each core cell from the kit's generators; KLayout then adds the
# EXTBlock that Magic leaves off rppd.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	@mkdir -p build/gds
	@for cell in $(CORE); do \
	    rm -f build/gds/$$cell.gds; \
	    $(MAGIC) layout/$$cell.tcl > build/gds/$$cell.log 2>&1 </dev/null; \
	    test -s build/gds/$$cell.gds || { cat build/gds/$$cell.log; echo "error: Magic wrote no build/gds/$$cell.gds" >&2; exit 1; }; \
	    $(KLAYOUT) -b -r layout/extblock.py -rd gds=build/gds/$$cell.gds || exit 1; \
	done

layout-png: layout
	$(KLAYOUT) -b -r doc/layout_png.py -rd cells="$(CORE)" -rd gds=build/gds -rd outdir=doc

drc lvs pex: layout
	@status=0; for cell in $(CORE); do signoff run signoff/$$cell.toml --only $@ || status=1; done; exit $$status

# LINE MODEL
# The .osdi from its source, then the model bench at the corner, which fits
# the model to the extracted core and compares the two. The bench compiles
# its own copy in each run folder.
model: layout
	@$(CORNER_CHECK)
	@rm -rf build/model && mkdir -p build/model
	openvaf model/nb_line.va -o build/model/nb_line.osdi
	@set -o pipefail; failed=0; \
	signoff sim $(CONFIG) model --corner $(SIGNOFF_CORNER) --samples 0 $(AT) --out build/model/run 2>&1 \
	    | tee build/model/run.log; \
	status=$$?; \
	tclsh scripts/figures.tcl build/model/run $(CONFIG) || failed=1; \
	tclsh scripts/check_runs.tcl build/model/run build/model/run.log $$status $(CONFIG) model || failed=1; \
	exit $$failed

# The model bench on a copy of the tree with a planted fault applied, to
# show how far the fault moves the model's fitted parameters and figures.
FAULT ?= cc_four_units

fault-model:
	@$(CORNER_CHECK)
	@test -f tests/faults/$(FAULT).patch || { echo "error: no tests/faults/$(FAULT).patch" >&2; exit 2; }
	@rm -rf build/fault/$(FAULT) && mkdir -p build/fault/$(FAULT)
	git ls-files -z | tar --null -T - -cf - | tar -xf - -C build/fault/$(FAULT)
	patch -d build/fault/$(FAULT) -p1 < tests/faults/$(FAULT).patch
	$(MAKE) -C build/fault/$(FAULT) model CORNER=$(CORNER) $(if $(TEMP),TEMP=$(TEMP)) $(if $(VDD),VDD=$(VDD))

# DATASHEET
# Tables and plots from a run of the main configuration. The extra benches
# run at every corner when the run has no folder of them, into a folder
# emptied first so that no older run stands in.
RUN           ?= build/signoff/nipper_bias
EXTRA         := build/datasheet/extra
EXTRA_BENCHES := budget compliance
comma         := ,
space         := $(subst ,, )
run_missing   = $(if $(wildcard $(RUN)/spec/values.csv),,yes)
extra_missing = $(filter-out $(wildcard $(EXTRA_BENCHES:%=$(RUN)/spec/%)),$(EXTRA_BENCHES:%=$(RUN)/spec/%))
# The drawn cells' reports, which the datasheet reads beside the run.
DRAWN_CELLS   := nb_ssf nb_level
cells_missing = $(foreach cell,$(DRAWN_CELLS),$(if $(wildcard $(dir $(RUN))$(cell)/report.json),,$(cell)))

datasheet: $(if $(run_missing)$(extra_missing)$(cells_missing),layout)
	@if [ -n "$(run_missing)$(cells_missing)" ] && [ "$(RUN)" != build/signoff/nipper_bias ]; then \
	    echo "error: $(RUN) lacks$(if $(run_missing), spec/values.csv)$(foreach cell,$(cells_missing), ../$(cell)/report.json)" >&2; exit 1; \
	fi
	@if [ -n "$(run_missing)" ]; then \
	    signoff run $(CONFIG) --only spec || exit 1; \
	fi
	@for cell in $(cells_missing); do \
	    signoff run signoff/$$cell.toml || exit 1; \
	done
	@rm -rf $(EXTRA); failed=0; \
	if [ -n "$(extra_missing)" ]; then \
	    signoff sim $(CONFIG) $(notdir $(extra_missing)) --corner $(subst $(space),$(comma),$(corners)) \
	        --samples 0 -j 4 --out $(EXTRA) || failed=1; \
	fi; \
	tclsh scripts/datasheet.tcl $(if $(extra_missing),-extra $(EXTRA)) $(RUN) || failed=1; \
	exit $$failed

clean:
	rm -rf build
