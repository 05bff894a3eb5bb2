# ----------------------------------------------------------------------------
# Makefile    build, simulate and sign off isoclocksigma
# ----------------------------------------------------------------------------

MODE    ?= fast
CORNER  ?= typ
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SEQ_VVP := build/rtl/isoclocksigma_seq.vvp

.PHONY: all rtl mode-change sequencer sequencer-flow sim tracknhold-fine signoff test check layout crossings sndr datasheet clean

all: rtl

# ============================================================================
# Logic
# ============================================================================

rtl: $(SEQ_VVP)

$(SEQ_VVP): rtl/isoclocksigma_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# Icarus benches of the sequencer
sequencer:
	signoff sim signoff/isoclocksigma.toml sequencer_bench --corner typ
	signoff sim signoff/isoclocksigma.toml sequencer_reset --corner typ

# stock OpenROAD flow, run folders in build/flow
sequencer-flow:
	flow/sequencer.sh

# ============================================================================
# Simulation and sign-off
# ============================================================================

INPUT   ?= dc

sim: rtl
	@case "$(MODE)" in fast|precise) ;; *) echo "MODE must be fast or precise"; exit 2;; esac
	@case "$(CORNER)" in typ|slow|fast) ;; *) echo "CORNER must be typ, slow or fast"; exit 2;; esac
	@case "$(MODE)-$(INPUT)" in *-dc|fast-sine) ;; *) echo "INPUT must be dc, or sine in fast mode"; exit 2;; esac
	signoff sim signoff/isoclocksigma.toml modulator_$(INPUT)_$(MODE) --corner $(CORNER) --samples 0

# a mode request in RUN through the sequencer, transistors at typical
mode-change: rtl layout
	signoff sim signoff/isoclocksigma.toml mode_change --corner typ -j 1 --samples 0

# tolerance rerun of the track-and-hold, too long for CI
tracknhold-fine:
	@case "$(CORNER)" in typ|slow|fast) ;; *) echo "CORNER must be typ, slow or fast"; exit 2;; esac
	signoff sim signoff/isoclocksigma.toml tracknhold --corner $(CORNER)
	signoff sim signoff/isoclocksigma.toml tracknhold_fine --corner $(CORNER)

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

check: test signoff

# ============================================================================
# Layout
# ============================================================================

PYTHON_EXE   ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

DRAWN_LEAVES := bootswitch int1_network ota

# GDS of the drawn cells in build/gds, pictures in doc, and the extracted
# leaves with their fingers merged in build/merged. Magic's netlists are taken
# through integrator1.toml, because the modulator's configuration names the
# merged files and its extract would hand those back. A leaf that fails LVS
# gets no netlist and the drawing still succeeds, so that signoff's lvs check
# reports it (the planted layout faults rely on this).
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/integrator1.py
	rm -f $(DRAWN_LEAVES:%=build/extracted/%.spice) $(DRAWN_LEAVES:%=build/merged/%.spice)
	-signoff extract signoff/integrator1.toml $(DRAWN_LEAVES) --out build/merged/magic
	@for cell in $(DRAWN_LEAVES); do \
	    if [ -f build/extracted/$$cell.spice ]; then \
	        $(PYTHON) layout/merge_extracted.py $$cell build/extracted/$$cell.spice \
	            circuit/$$cell.spice build/merged/$$cell.spice --form ng || exit 1; \
	    else \
	        echo "$$cell: not extracted, so build/merged/$$cell.spice is not written"; \
	    fi; \
	done

# ============================================================================
# Crossings of the ranges, outside CI
# ============================================================================

CROSS_BENCHES := bias_startup ota1_loop ota2_loop quantizer_decision clock_timing \
                 switch_sweep int1_reset int1_settling
CROSSINGS     := slow_hot:slow:--at_temp=85 fast_lowsupply:fast:--at_vdd=1.08 \
                 fast_cold:fast:--at_temp=-40 typ_wcs:typ_wcs: typ_bcs:typ_bcs:
CROSS_JOBS    ?= 4

# one signoff sim a bench and crossing, logs in build/crossings
crossings: rtl layout
	mkdir -p build/crossings
	@for cross in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do \
	    echo "$$cross $$bench"; done; done | \
	xargs -P $(CROSS_JOBS) -L 1 sh -c 'name=$${0%%:*}; rest=$${0#*:}; corner=$${rest%%:*}; \
	    at=$$(echo $${rest#*:} | tr _ " "); \
	    signoff sim benches/crossings.toml $$1 --corner $$corner $$at --samples 0 \
	        --out build/crossings/$$name.$$1 > build/crossings/$$name.$$1.log 2>&1; \
	    echo "$$name $$1: exit $$?"'
	@grep -h "^row " build/crossings/*.log | sort

# ============================================================================
# Parts not built yet
# ============================================================================

# model records too long for CI, from one model bench run at CORNER
SNDR_DIR = build/sndr/$(CORNER)

sndr: rtl layout
	@case "$(MODE)" in fast|precise) ;; *) echo "MODE must be fast or precise"; exit 2;; esac
	@case "$(CORNER)" in typ|slow|fast) ;; *) echo "CORNER must be typ, slow or fast"; exit 2;; esac
	signoff sim signoff/isoclocksigma.toml model --corner $(CORNER) -j 1 --samples 0 --out $(SNDR_DIR)
	$(PYTHON) meas/sndr_sweep.py --parameters $(SNDR_DIR)/spec/model/$(CORNER)/parameters.txt \
	    --mode $(MODE) --corner $(CORNER) --work $(SNDR_DIR)/$(MODE) --doc doc

# The datasheet takes its figures from the last `make signoff` (or CI) run in
# this tree; DATASHEET_RUN names that run in the text, SINE_NOTE compares the
# model with the transistor sine run.
DATASHEET_SPEC ?= build/signoff/isoclocksigma/spec
DATASHEET_RUN  ?= the signoff run of commit $(shell git rev-parse --short HEAD)
SINE_NOTE      ?= No transistor sine run is named.

datasheet:
	$(PYTHON) meas/datasheet.py --spec $(DATASHEET_SPEC) \
	    --integrator1 build/signoff/integrator1/report.json \
	    --run "$(DATASHEET_RUN)" --sine "$(SINE_NOTE)"

clean:
	rm -rf build spec
