PYTHON ?= python3
VENV := .venv
EDROM := $(VENV)/bin/edrom
CORNER ?= tt
WORKERS ?= $(shell nproc)
# ff is left out of the release while every cell misses there (signoff/pending)
CORNERS ?= tt ss

.PHONY: all sample cells compare study findings map paths liberty release release-liberty check test signoff pending bench bench-reduction clean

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

compare: $(VENV)/installed
	$(EDROM) compare --corner $(CORNER) --workers $(WORKERS)
	$(EDROM) compare --cells sky130_fd_sc_hd__sdfxtp_1 --only constraints --centre --corner $(CORNER) --workers $(WORKERS)

# the port AC part on every cell, the arc part on buf_8 and the CPU decks on the sample
study: $(VENV)/installed
	$(EDROM) study order --cells all --arcs sky130_fd_sc_hd__buf_8 --cpu sample --corner $(CORNER) --workers $(WORKERS)

# OpenSTA's worst paths of the mapped design against ngspice, and its SDF read back
paths: $(VENV)/installed
	$(EDROM) paths --corner $(CORNER) --workers $(WORKERS)

# regression, findings per cell and histograms, after signoff's reference report
findings: $(VENV)/installed
	$(EDROM) study findings --corner $(CORNER) --report build/signoff/edrom

map: $(VENV)/installed
	$(EDROM) map --corner $(CORNER) --pending signoff/pending

cells: $(VENV)/installed
	$(EDROM) extract --cells all
	$(EDROM) reduce --cells all --corner $(CORNER)

liberty: sample
	{ printf '/* edrom sample library at %s, written by make liberty at commit %s on %s */\n' \
	    "$(CORNER)" "$$(git rev-parse --short HEAD)" "$$(date -u +%F)"; \
	  cat build/lib/$(CORNER)/edrom_$(CORNER).lib; } > liberty/edrom_$(CORNER).lib

# every cell that the method covers, judged by its own sign-off, at tt, and every cell
# written at ss and ff; the reduction is the one of tt at every corner
release: $(VENV)/installed
	$(EDROM) extract --cells all
	$(EDROM) reduce --cells all --corner tt
	for corner in $(CORNERS); do \
	    cells=$$([ $$corner = tt ] && echo covered || echo written); \
	    $(EDROM) characterise --cells $$cells --corner $$corner --workers $(WORKERS) && \
	    $(EDROM) compare --cells $$cells --corner $$corner --workers $(WORKERS) && \
	    $(EDROM) study order --cells all --arcs $$cells --cpu $$cells --corner $$corner --workers $(WORKERS) && \
	    $(EDROM) write --cells $$cells --release --corner $$corner && \
	    $(EDROM) map --corner $$corner --liberty build/lib/$$corner/release/edrom_$$corner.lib \
	        --pending signoff/pending && \
	    $(EDROM) paths --corner $$corner --liberty build/lib/$$corner/release/edrom_$$corner.lib \
	        --workers $(WORKERS) || exit 1; \
	done
	signoff run signoff/edrom_release.toml
	for corner in $(CORNERS); do \
	    cells=$$([ $$corner = tt ] && echo all || echo written); \
	    $(EDROM) study findings --cells $$cells --corner $$corner --report build/signoff/edrom_release || exit 1; \
	done

release-liberty:
	for corner in $(CORNERS); do \
	    { printf '/* edrom release library at %s, written by make release at commit %s on %s */\n' \
	        "$$corner" "$$(git rev-parse --short HEAD)" "$$(date -u +%F)"; \
	      cat build/lib/$$corner/release/edrom_$$corner.lib; } > liberty/edrom_$${corner}_release.lib; \
	done

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

signoff:
	signoff run signoff/edrom.toml

pending: $(VENV)/installed
	$(EDROM) pending

bench: $(VENV)/installed
	$(VENV)/bin/python benchmarks/transient.py

bench-reduction: $(VENV)/installed
	$(VENV)/bin/python benchmarks/reduction.py

check: test cells sample compare study map paths signoff findings pending

clean:
	rm -rf build
