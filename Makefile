# sacupmixer

PYTHON ?= .venv/bin/python
CORNER ?= tt_1v80_27C
BENCHES = startup startup_lp conversion power feedthrough model low stress
GDS = build/core/core.gds
LAYOUT_INPUTS = sacupmixer/layout.py sacupmixer/draw.py sacupmixer/spice.py $(wildcard cells/*.spice)
BIAS_GDS = build/bias/bias.gds
CONFIGS = $(wildcard signoff/*.toml)

.PHONY: venv tables size bench test check two-tone core bias crossing

venv: .venv/bin/python

.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

tables: venv
	$(PYTHON) -m sacupmixer.tables

size: venv
	$(PYTHON) -m sacupmixer.size

bench: venv $(GDS) $(BIAS_GDS)
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim signoff/sacupmixer.toml $$bench --corner $(CORNER) || exit 1; \
	done

test: venv
	$(PYTHON) -m pytest -q

check: venv $(GDS) $(BIAS_GDS)
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		signoff run $$config || exit 1; \
	done

# The two-tone transients simulate the extracted core and bias block, so both are drawn and extracted first
two-tone: venv $(GDS) $(BIAS_GDS)
	signoff extract signoff/sacupmixer.toml core bias
	$(PYTHON) -m sacupmixer.two_tone

# The drawn core, which the benches simulate as extracted
$(GDS): $(LAYOUT_INPUTS) | venv
	$(PYTHON) -m sacupmixer.layout

core: venv $(GDS)
	signoff run signoff/core.toml

# The drawn bias block, which the benches simulate as extracted
$(BIAS_GDS): sacupmixer/bias_layout.py sacupmixer/draw.py sacupmixer/spice.py cells/bias.spice cells/sizes.spice | venv
	$(PYTHON) -m sacupmixer.bias_layout

bias: venv $(BIAS_GDS)
	signoff run signoff/bias.toml

crossing: venv $(GDS) $(BIAS_GDS)
	$(PYTHON) -m sacupmixer.crossing

# Datasheet inputs, each made only when it is missing
# signoff leaves values.csv behind a failed verdict too, and the page marks every missed row, so a
# run that wrote it is enough here.
DATASHEET_VALUES = build/signoff/sacupmixer/spec/values.csv
DATASHEET_PARALLEL ?= 2
DATASHEET_EXTRACTED = build/extracted/core.spice build/extracted/bias.spice
DATASHEET_RECORDS = $(foreach corner,tt_1v80_27C ff_1v98_n40C,$(foreach level,n16dbm n10dbm,build/two_tone/$(corner)/$(level)/two_tone.txt))
# The lo pin's gate load is read from the typical corner's tables, as make size reads it
DATASHEET_TABLES = $(foreach table,nfet nfet_lvt pfet inverter,build/tables/tt_1v80_27C/$(table).csv)

$(DATASHEET_VALUES): | venv $(GDS) $(BIAS_GDS)
	signoff run signoff/sacupmixer.toml || test -s $@

$(DATASHEET_RECORDS) &: | venv $(GDS) $(BIAS_GDS)
	$(MAKE) two-tone

$(DATASHEET_EXTRACTED) &: $(GDS) $(BIAS_GDS) | venv
	signoff extract signoff/sacupmixer.toml core bias

$(DATASHEET_TABLES) &: | venv
	$(PYTHON) -m sacupmixer.tables --corner tt_1v80_27C

.PHONY: datasheet
datasheet: venv $(DATASHEET_VALUES) $(DATASHEET_RECORDS) $(DATASHEET_EXTRACTED) $(DATASHEET_TABLES)
	$(PYTHON) -m sacupmixer.datasheet --parallel $(DATASHEET_PARALLEL)
