# ==============================================================================
# Makefile    Benches, tests and sign-off of the ciegm channel
# ==============================================================================

CONFIG  := signoff/ciegm.toml
CONFIGS := signoff/ciegm.toml signoff/bank.toml signoff/ota.toml signoff/ota_f0.toml signoff/bias.toml \
           signoff/buffer.toml signoff/intcap.toml signoff/channel.toml
CORNER  := tt
BENCHES := ota_dc ota_offset ota_loop channel_ac channel_tran channel_thd channel_noise model
PYTHON  := python3

.PHONY: all netlists layout picture sizing benches crossings vcm curves bank psrr offsets integration check \
        test signoff clean

all: benches

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

NETLISTS := circuits/ota.spice circuits/ota_f0.spice circuits/bias.spice circuits/buffer.spice \
            circuits/ota_ch1.spice circuits/ota_f0_ch1.spice circuits/ota_ch2.spice \
            circuits/ota_f0_ch2.spice circuits/intcap_ch1_bp.spice circuits/intcap_ch1_lp.spice \
            circuits/intcap_ch2_bp.spice circuits/intcap_ch2_lp.spice
CELLS    := build/layout/ota.gds build/layout/ota_f0.gds build/layout/bias.gds \
            build/layout/buffer.gds build/layout/intcap.gds
LAYOUTS  := $(CELLS) build/layout/channel.gds

netlists: $(NETLISTS)

$(NETLISTS): ciegm/cells.py ciegm/netlists.py
	$(PYTHON) -m ciegm.netlists

layout: $(LAYOUTS)

$(CELLS): layout/core.py ciegm/cells.py
	$(PYTHON) -m layout.core

build/layout/channel.gds: layout/channel.py $(CELLS)
	$(PYTHON) -m layout.channel

picture: layout
	$(PYTHON) layout/picture.py

sizing:
	$(PYTHON) -m ciegm.sizing

# ------------------------------------------------------------------------------
# Benches at one corner, results table
# ------------------------------------------------------------------------------

# A missed row does not stop the table, which is the point of the run, but
# a bench that gives no value does.
benches: netlists layout
	@mkdir -p build
	-signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --out build/bench > build/bench.log 2>&1
	@grep "^row " build/bench.log || { cat build/bench.log; exit 1; }
	@! grep -q "not measured" build/bench.log

# The crossings of the corner ranges, run once outside CI and recorded in
# doc/crossings.md.
crossings: netlists layout
	$(PYTHON) -m sweeps.crossings

# The channel rows against VCM, recorded in doc/vcm_range.md.
vcm: netlists layout
	$(PYTHON) -m sweeps.vcm_range

# The datasheet's curves from one run, drawn into doc/curves/, the bank's
# response and the supply rejection among them.
curves: netlists layout bank psrr
	$(PYTHON) -m sweeps.curves

# The bank's response, its model at every corner and its crosstalk, recorded
# in doc/bank.md.
bank: netlists layout
	$(PYTHON) -m sweeps.bank

# The supply rejection of every channel over frequency at every corner,
# recorded in doc/psrr.md.
psrr: netlists layout
	$(PYTHON) -m sweeps.psrr

# The offset of every OTA at 3 sigma of 100 mismatch samples at tt, written
# to build/offsets/offsets.txt.
offsets: netlists layout
	$(PYTHON) -m sweeps.offsets

# The figures for an integrator from one run, recorded in doc/integration.md.
integration: netlists layout
	$(PYTHON) -m sweeps.integration

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: test signoff

test: netlists
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and the first failure does not hide the rest.
signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

# Each patch in tests/cases/model_mutations plants one bug in the model on a
# copy of the tree, and tests/test_model.py must fail on every copy. The table
# of build/mutations/table.md is the one recorded in doc/notes/model-mutations.md.
MUTATIONS := $(sort $(wildcard tests/cases/model_mutations/*.patch))

.PHONY: mutations
mutations:
	@rm -rf build/mutations && mkdir -p build/mutations
	@status=0; table=build/mutations/table.md; \
	printf '| Patch | Change | Failed tests | First failure |\n|-------|--------|--------------|---------------|\n' > $$table; \
	for patch in $(MUTATIONS); do \
	  name=$$(basename $$patch .patch); copy=build/mutations/$$name; mkdir -p $$copy; \
	  git ls-files -z --cached --others --exclude-standard | tar --null -T - -cf - | tar -xf - -C $$copy; \
	  if ! patch -s -p1 -d $$copy < $$patch; then echo "$$name: does not apply"; status=1; continue; fi; \
	  if (cd $$copy && $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_model.py) > $$copy.log 2>&1; then \
	    echo "$$name: survived"; status=1; failed=0; first=none; \
	  else \
	    failed=$$(grep -c '^FAILED' $$copy.log); \
	    first=$$(grep -m1 '^FAILED' $$copy.log | sed 's/^FAILED tests\/test_model.py:://; s/ - .*//'); \
	    echo "$$name: $$failed failed, first $$first"; \
	  fi; \
	  change=$$(sed -n 's/^Change: //p' $$patch | sed 's/\.$$//'); \
	  echo "| $$name | $$change | $$failed | $$first |" >> $$table; \
	done; exit $$status
