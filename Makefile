# taycell: views, layouts and netlists of the primitive gallery, then sign-off, checks and tests

# Every checkout runs its own venv, so that no other checkout's package is imported. Set PYTHON on the
# command line to use another interpreter that already has the package's requirements.
VENV := build/venv
PYTHON := $(VENV)/bin/python
GALLERY := gallery.toml
SIZES := blocks/postamp/sizes.toml
SOURCES := $(GALLERY) $(SIZES) $(wildcard taycell/*.py taycell/primitives/*.py)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# written by taycell only when it has read the gallery, one file for each gallery path
CELLS_MAKEFILE := build/make/$(subst /,@,$(GALLERY)).mk

# a block without a layout yet is netlisted but neither drawn nor checked
GDS = $(DRAWN:%=build/gds/%.gds)
SPICE = $(CELLS:%=build/spice/%.spice)

.PHONY: all install build views update-views check test tables clean

all: install build

# venv and package
install: build/installed

ifeq ($(PYTHON),$(VENV)/bin/python)
build/installed: $(PYTHON)
endif

$(VENV)/bin/python:
	python3 -m venv --system-site-packages $(VENV)

# The checkout goes into the venv as a path, so nothing is built or fetched: the machine's setuptools 65
# builds an editable install only with wheel, which the project does not use. klayout and pytest come from
# the base Python, and only a missing one is fetched.
build/installed: pyproject.toml
	$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q klayout
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -c "import pathlib, sys, sysconfig; pathlib.Path(sysconfig.get_paths()['purelib'], 'taycell.pth').write_text(sys.argv[1] + '\n')" "$(CURDIR)"
	touch $@

# gallery cells
ifneq ($(filter-out clean install tables,$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(GALLERY)),)
$(error taycell: gallery: no gallery file $(GALLERY))
endif

$(CELLS_MAKEFILE): $(SOURCES) build/installed
	$(PYTHON) -m taycell makefile $(GALLERY) --out $@

include $(CELLS_MAKEFILE)
endif

build: $(GDS) $(SPICE)

# the post amplifier's sizes, which its primitive cells and its schematic read
$(SIZES): blocks/postamp/sizing.py taycell/devices.py taycell/noise.py $(wildcard blocks/devices/*.csv) | build/installed
	$(PYTHON) blocks/postamp/sizing.py --write $@ > /dev/null

views: build/views/.stamp

build/views/.stamp: $(SOURCES) build/installed
	$(PYTHON) -m taycell views $(GALLERY) --out build/views
	touch $@

build/gds/%.gds: build/views/.stamp
	$(PYTHON) -m taycell gds $*

build/spice/%.spice: build/views/.stamp
	$(PYTHON) -m taycell netlist $*

# copy freshly built views over the committed ones after a source change
update-views: build/views/.stamp
	cp build/views/*.sym build/views/*.sch build/views/*.tcl views/

# our own centroid and structure checks, on Magic's extraction of every gallery cell
check: build
	signoff extract signoff/primitives.toml $(DRAWN)
	$(PYTHON) -m taycell check $(DRAWN)

test: all
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory check || status=1; \
	$(PYTHON) -m pytest -q || status=1; \
	exit $$status

# gm/Id, gain, well current and mismatch tables of the 5 V devices for the hand analysis. They are committed
# with their generator, so neither make nor CI runs it.
tables: build/installed
	$(PYTHON) blocks/devices/measure.py

clean:
	rm -rf build
