PYTHON ?= python3
SG = PYTHONPATH=src $(PYTHON) -m suction_gain.cli
PAIR_CELLS = input_pair cross_pair input_pair_min cross_pair_max fold_pair

.PHONY: all install layout check-rings pictures test signoff pending clean

all: install layout check-rings

install:
	$(PYTHON) -m pip install -q -e '.[test]'

layout:
	$(SG) layout

check-rings:
	$(SG) check-rings $(PAIR_CELLS:%=build/gds/%.gds)

pictures: layout
	klayout -zz -r doc/pictures.py

test: layout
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
