# taycell: views, layouts and netlists of the primitive gallery, then sign-off, checks and tests

PYTHON ?= python3
GALLERY := gallery.toml
CELLS := $(shell $(PYTHON) -m taycell list $(GALLERY))
SOURCES := $(GALLERY) $(wildcard taycell/*.py taycell/primitives/*.py)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)

.PHONY: all install build views update-views check test clean

all: install build

install: build/installed

build/installed: pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p build && touch $@

build: $(GDS) $(SPICE)

views: build/views/.stamp

build/views/.stamp: $(SOURCES)
	$(PYTHON) -m taycell views $(GALLERY) --out build/views
	touch $@

build/gds/%.gds: build/views/.stamp
	$(PYTHON) -m taycell gds $*

# a cell that places other cells reads their GDS
build/deps.mk: $(SOURCES)
	mkdir -p build && $(PYTHON) -m taycell deps $(GALLERY) > $@

-include build/deps.mk

build/spice/%.spice: build/views/.stamp
	$(PYTHON) -m taycell netlist $*

# copy freshly built views over the committed ones after a source change
update-views: build/views/.stamp
	cp build/views/*.sym build/views/*.sch build/views/*.tcl views/

# our own centroid and structure checks, on Magic's extraction of every gallery cell
check: build
	signoff extract signoff/primitives.toml $(CELLS)
	$(PYTHON) -m taycell check $(CELLS)

test: all
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory check || status=1; \
	$(PYTHON) -m pytest -q || status=1; \
	exit $$status

clean:
	rm -rf build
