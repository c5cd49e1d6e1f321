PYTHON ?= python3
VENV := .venv
EDROM := $(VENV)/bin/edrom
CORNER ?= tt
WORKERS ?= $(shell nproc)

.PHONY: all sample check test signoff pending clean

all: sample

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q numpy scipy scikit-learn matplotlib pytest
	$(VENV)/bin/pip install --no-cache-dir -q --no-deps -e .
	touch $@

sample: $(VENV)/installed
	$(EDROM) extract
	$(EDROM) reduce --corner $(CORNER)
	$(EDROM) characterise --corner $(CORNER) --workers $(WORKERS)
	$(EDROM) write --corner $(CORNER)

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

signoff:
	signoff run signoff/edrom.toml

pending: $(VENV)/installed
	$(EDROM) pending

check: test sample signoff pending

clean:
	rm -rf build
