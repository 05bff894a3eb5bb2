# ----------------------------------------------------------------------------
# Makefile    build, simulate and sign off isoclocksigma
# ----------------------------------------------------------------------------

MODE    ?= fast
CORNER  ?= typ
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SEQ_VVP := build/rtl/isoclocksigma_seq.vvp

.PHONY: all rtl sim tracknhold-fine signoff test check layout sndr datasheet clean

all: rtl

# ============================================================================
# Logic
# ============================================================================

rtl: $(SEQ_VVP)

$(SEQ_VVP): rtl/isoclocksigma_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# ============================================================================
# Simulation and sign-off
# ============================================================================

sim: rtl
	@case "$(MODE)" in fast|precise) ;; *) echo "MODE must be fast or precise"; exit 2;; esac
	@case "$(CORNER)" in typ|slow|fast) ;; *) echo "CORNER must be typ, slow or fast"; exit 2;; esac
	signoff sim signoff/isoclocksigma.toml modulator_dc_$(MODE) --corner $(CORNER) --samples 0

# tolerance rerun of the track-and-hold, too long for CI
tracknhold-fine:
	@case "$(CORNER)" in typ|slow|fast) ;; *) echo "CORNER must be typ, slow or fast"; exit 2;; esac
	signoff sim signoff/isoclocksigma.toml tracknhold --corner $(CORNER)
	signoff sim signoff/isoclocksigma.toml tracknhold_fine --corner $(CORNER)

signoff: rtl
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

# GDS of the drawn cells in build/gds, pictures in doc
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/integrator1.py

# ============================================================================
# Parts not built yet
# ============================================================================

sndr datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build spec
