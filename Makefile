PYTHON ?= python3
SG = PYTHONPATH=src $(PYTHON) -m suction_gain.cli
PAIR_CELLS = input_pair cross_pair input_pair_min cross_pair_max fold_pair

SPEC = specs/pfb_ota.toml

.PHONY: all install tables bench-tables tables-accuracy size bench-sizing check-equations layout \
	check-rings pictures plots test signoff pending clean

all: install tables size layout check-rings

install:
	$(PYTHON) -m pip install -q -e '.[test]'

tables:
	$(SG) tables

bench-tables:
	$(SG) bench-tables

tables-accuracy: tables
	PYTHONPATH=src $(PYTHON) doc/tables_accuracy.py

size:
	$(SG) size $(SPEC)

bench-sizing:
	$(SG) bench-sizing $(SPEC)

# reads the sizing already built, so a patched core is judged against the clean design
check-equations:
	$(SG) check-equations build/sizing/pfb_ota.json

layout:
	$(SG) layout

check-rings:
	$(SG) check-rings $(PAIR_CELLS:%=build/gds/%.gds)

pictures: layout
	klayout -zz -r doc/pictures.py

plots: tables
	PYTHONPATH=src $(PYTHON) doc/plot_tables.py build/tables doc/img/gm_id_tt.png

test: tables size layout
	PYTHONPATH=src $(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory check-rings
	signoff run signoff/ota.toml
	signoff run signoff/baseline.toml
	$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
