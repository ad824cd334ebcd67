# sacupmixer

PYTHON ?= .venv/bin/python
CORNER ?= tt_1v80_27C
BENCHES = startup conversion power feedthrough
CONFIGS = $(wildcard signoff/*.toml)

.PHONY: venv tables size bench test check two-tone core crossing

venv: .venv/bin/python

.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

tables: venv
	$(PYTHON) -m sacupmixer.tables

size: venv
	$(PYTHON) -m sacupmixer.size

bench: venv
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim signoff/sacupmixer.toml $$bench --corner $(CORNER) || exit 1; \
	done

test: venv
	$(PYTHON) -m pytest -q

check: venv
	$(PYTHON) -m sacupmixer.layout
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		signoff run $$config || exit 1; \
	done

two-tone: venv
	$(PYTHON) -m sacupmixer.two_tone

core: venv
	$(PYTHON) -m sacupmixer.layout
	signoff run signoff/core.toml

crossing: venv
	$(PYTHON) -m sacupmixer.crossing
