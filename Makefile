# NIPPER-BIAS

CONFIG  := signoff/nipper_bias.toml
CORNER  ?= tt
TEMP    ?=
VDD     ?=
BENCHES := op ac step span startup kick margin
OUT     := build/sim

# Line figures under mismatch at the slow corners, fixed seeds 1 to 20.
MC_BENCHES := ac step kick op
MC_FIGURES := ac.rout_ohm step.overshoot_pct ac.z_1mhz_ohm kick.kick_settle_ns op.vline_v
MC_CORNERS := ss_cold,ss_hot
MC_SAMPLES := 20

# Short names map onto the locked corners; TEMP and VDD move the corner's own.
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_cold
corners   := tt ss_cold ss_hot ff_cold ff_hot
SIGNOFF_CORNER := $(or $(corner_$(CORNER)),$(filter $(CORNER),$(corners)))
AT := $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

SHELL := bash

.PHONY: all sim mc test signoff layout drc lvs pex model datasheet clean

all: test signoff

# The exit status says whether every bench ran and printed its figures. A
# missed row is printed by signoff sim and does not fail the target.
sim:
	@test -n "$(SIGNOFF_CORNER)" || { echo "error: unknown corner '$(CORNER)'; use tt, ss, ff or one of: $(corners)" >&2; exit 2; }
	@rm -rf $(OUT) $(OUT).log && mkdir -p $(dir $(OUT))
	@set -o pipefail; \
	signoff sim $(CONFIG) $(BENCHES) --corner $(SIGNOFF_CORNER) --samples 0 $(AT) --out $(OUT) 2>&1 | tee $(OUT).log; \
	status=$$?; failed=0; \
	tclsh scripts/figures.tcl $(OUT) $(CONFIG) || failed=1; \
	tclsh scripts/check_runs.tcl $(OUT) $(OUT).log $$status $(CONFIG) $(BENCHES) || failed=1; \
	exit $$failed

# Output mismatch at tt over the rows' own samples, then the line figures.
# Like sim, the exit status says whether every run ran and printed.
mc:
	@rm -rf build/mc build/mc.log build/mc_line build/mc_line.log && mkdir -p build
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
	exit $$failed

test:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

layout drc lvs pex model datasheet:
	@echo "error: 'make $@' is not built yet; it stands in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
