# taycell: views, layouts and netlists of the primitive gallery, then sign-off and tests

PYTHON ?= python3
GALLERY := gallery.toml
CELLS := $(shell $(PYTHON) -m taycell list $(GALLERY))
SOURCES := $(GALLERY) $(wildcard taycell/*.py taycell/primitives/*.py)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)

.PHONY: all install build views update-views test signoff pytest clean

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

build/spice/%.spice: build/views/.stamp
	$(PYTHON) -m taycell netlist $*

# copy freshly built views over the committed ones after a source change
update-views: build/views/.stamp
	cp build/views/*.sym build/views/*.sch build/views/*.tcl views/

test: all
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	$(PYTHON) -m pytest -q || status=1; \
	exit $$status

clean:
	rm -rf build
