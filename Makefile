# mallard-drive

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/md_*.py))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all venv demo layout test pytest signoff clean

all: test

# Python environment for the tests and the benches' post scripts
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# whole driver at the typical corner: output current, output common mode, THD
demo: venv
	signoff sim signoff/mallard_drive.toml drive --corner tt
	signoff sim signoff/mallard_drive.toml thd_100k --corner tt

# drawn mirrors, one KLayout script a cell
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	klayout -zz -rd output=$@ -r $<

# measurement tests, every sign-off configuration, then the open list
test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest: venv
	$(PYTHON) -m pytest -v tests

# Run every configuration even when one fails, then fail at the end.
signoff: venv layout
	@failed=""; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

clean:
	rm -rf build
