# ==============================================================================
# Makefile    Benches, tests and sign-off of the ciegm channel
# ==============================================================================

CONFIG  := signoff/ciegm.toml
CORNER  := tt
BENCHES := ota_dc ota_offset ota_loop channel_ac channel_tran channel_thd channel_noise
PYTHON  := python3

.PHONY: all netlists sizing benches check test signoff clean

all: benches

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

netlists: circuits/ota.spice circuits/ota_f0.spice

circuits/ota.spice circuits/ota_f0.spice: circuits/ota_gen.py
	$(PYTHON) circuits/ota_gen.py

sizing:
	$(PYTHON) -m ciegm.sizing

# ------------------------------------------------------------------------------
# Benches at one corner, results table
# ------------------------------------------------------------------------------

# A missed row does not stop the table, which is the point of the run, but
# a bench that gives no value does.
benches: netlists
	@mkdir -p build
	-signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --out build/bench > build/bench.log 2>&1
	@grep "^row " build/bench.log || { cat build/bench.log; exit 1; }
	@! grep -q "not measured" build/bench.log

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: test signoff

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
