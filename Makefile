PYTHON = .venv/bin/python
# .venv/bin/python links to the system's interpreter, so the environment is dated by a stamp file of its own
STAMP = .venv/stamp
BASE_PYTHON ?= $(firstword $(wildcard /usr/bin/python3.11) python3.11)
SAIL = $(PYTHON) -m sail_sizer
CELLS = ota1 ota2
INTEGRATORS = integrator1 integrator2
NETLISTS = $(CELLS:%=build/netlists/%.spice) $(INTEGRATORS:%=build/netlists/%.spice)
CORNERS = tt ss_hot ff_cold sf fs
TABLES = $(foreach kind,nmos pmos,$(foreach corner,$(CORNERS),build/gmid/sg13_lv_$(kind)_$(corner).npz))
SOURCES = $(wildcard sail_sizer/*.py)

# WORKERS caps the parallel runs of every command and of the tests, as in make test WORKERS=4
ifneq ($(WORKERS),)
WORKERS_OPTION = --workers $(WORKERS)
export SAIL_SIZER_WORKERS = $(WORKERS)
endif

DRAWN = $(CELLS) $(INTEGRATORS)
GDS = $(DRAWN:%=build/gds/%.gds)
LEF = $(DRAWN:%=build/lef/%.lef)
MAGIC = $(DRAWN:%=build/magic/%.spice)
MERGED = $(DRAWN:%=build/merged/%.spice)
# Magic's netlists come from signoff with the merged netlists unset, since with them set it would copy them back
EXTRACT = signoff extract signoff/slice.toml -D merged= $(DRAWN) --to build/magic
MERGE = $(SAIL) merge $(MAGIC) --out build/merged

.PHONY: all views tables design netlists layouts extracted loads cells check characterise law test signoff accept studies fixtures clean

all: views check

views: design netlists layouts extracted loads

# the project's own environment; python3.11 because hdl21 pins a pydantic without wheels for newer Pythons
$(STAMP): pyproject.toml
	$(BASE_PYTHON) -m venv --clear .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

tables: $(TABLES)

$(TABLES) &: $(STAMP) sail_sizer/gmid.py sail_sizer/kit.py signoff/slice.limits.toml
	$(SAIL) gmid $(WORKERS_OPTION)

design: build/design/ota.toml build/design/loop.toml

build/design/ota.toml build/design/ota_bias.spice &: $(TABLES) targets/ota.toml sail_sizer/ota.py sail_sizer/gmid.py
	$(SAIL) size $(WORKERS_OPTION)

build/design/loop.toml: build/design/ota.toml targets/loop.toml sail_sizer/loop.py sail_sizer/measure.py
	$(SAIL) loop

netlists: $(NETLISTS)

$(NETLISTS) &: build/design/ota.toml build/design/loop.toml targets/integrator.toml sail_sizer/cells.py \
		sail_sizer/spice.py sail_sizer/integrator.py
	$(SAIL) netlists

layouts: $(GDS)

$(GDS) $(LEF) &: build/design/ota.toml build/design/loop.toml targets/integrator.toml sail_sizer/cells.py \
		sail_sizer/layout.py sail_sizer/floorplan.py sail_sizer/integrator.py
	$(SAIL) layouts

extracted: $(MERGED)

$(MAGIC) &: $(GDS) $(NETLISTS) signoff/slice.toml
	$(EXTRACT)

$(MERGED) &: $(MAGIC) sail_sizer/extracted.py
	$(MERGE)

# the OTA benches' loads, from the extracted integrators
loads: build/design/loads.spice

build/design/loads.spice: $(MERGED) build/design/loop.toml sail_sizer/loads.py
	$(SAIL) loads

# views of the committed sizing, built without the tables for faults that touch only the cells or the layout
cells: $(STAMP)
	$(SAIL) netlists --design design/ota.toml --out build/netlists
	$(SAIL) layouts --design design/ota.toml --gds build/gds --lef build/lef
	$(EXTRACT)
	$(MERGE)
	$(SAIL) loads --loop design/loop.toml

check: views
	$(SAIL) check $(WORKERS_OPTION)

characterise: views
	$(SAIL) characterise $(WORKERS_OPTION)

# the integration law of the extracted integrator1 at every corner, outside CI
law: views
	$(PYTHON) benches/integrator_law_corners.py build/merged/integrator1.spice build/design/ota_bias.spice build/law \
		$(WORKERS_OPTION)

test: $(STAMP) tables $(MERGED)
	$(PYTHON) -m pytest -q -n $(or $(WORKERS),auto) --dist loadgroup

signoff: views
	signoff run signoff/slice.toml

# copies the views just built over the committed ones
accept: views
	cp build/design/ota.toml build/design/ota_bias.spice build/design/loop.toml design/
	cp $(NETLISTS) netlists/
	cp $(LEF) lef/

# the studies of doc/studies.rst, from the committed sizing and loop; not part of the build
studies: $(STAMP)
	.venv/bin/pip install --quiet -e '.[plot]'
	$(SAIL) studies

# copies the reference paper that the studies read, unchanged; REFERENCES is the folder of the reference documents
fixtures:
	test -n "$(REFERENCES)" || { echo "usage: make fixtures REFERENCES=folder" >&2; exit 2; }
	mkdir -p tests/fixtures
	cp $(REFERENCES)/column-pitch-delta-sigma-modulator-paper.txt tests/fixtures/

clean:
	rm -rf build
