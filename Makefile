# NIPPER-BIAS

CONFIG  := signoff/nipper_bias.toml
CORNER  ?= tt
TEMP    ?=
VDD     ?=
BENCHES := op ac step span startup kick margin
OUT     := build/sim
KLAYOUT ?= klayout

# Cells whose GDS make layout writes to build/gds, each checked by make rules.
RULE_CELLS ?= nb_ssf nb_level

# Short names map onto the locked corners; TEMP and VDD move the corner's own.
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_cold
corners   := tt ss_cold ss_hot ff_cold ff_hot
SIGNOFF_CORNER := $(or $(corner_$(CORNER)),$(filter $(CORNER),$(corners)))
AT := $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

.PHONY: all sim mc test signoff rules layout drc lvs pex model datasheet clean

all: test signoff

sim:
	@test -n "$(SIGNOFF_CORNER)" || { echo "error: unknown corner '$(CORNER)'; use tt, ss, ff or one of: $(corners)" >&2; exit 2; }
	@signoff sim $(CONFIG) $(BENCHES) --corner $(SIGNOFF_CORNER) --samples 0 $(AT) --out $(OUT); \
	status=$$?; tclsh scripts/figures.tcl $(OUT) $(CONFIG) && exit $$status

mc:
	@signoff sim $(CONFIG) mismatch --corner tt --out build/mc; \
	status=$$?; tclsh scripts/figures.tcl build/mc $(CONFIG) && exit $$status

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

layout drc lvs pex model datasheet:
	@echo "error: 'make $@' is not built yet; it stands in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
