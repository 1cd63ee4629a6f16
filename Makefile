CONFIG := signoff/rufous_rail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc iq loop boot range function loadstep psrr
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all sim ringing unit signoff test clean

all: sim

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet pytest

# Every bench at the typical corner, with its rows' mismatch and sweep points
sim:
	@for bench in $(BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Loop bench against the ringing of a small closed-loop load step, at tt
ringing:
	signoff sim $(CONFIG) ringing --corner tt

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# signoff exits 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; exit $$status

# The pending list is printed whatever the verdict
test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
