# Build of the wake-up receiver supply

KIT ?= sky130
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := strongarm ctcomp tspc_latch tri_selector
SCHEMATICS := strongarm ctcomp tspc_latch tri_selector

# Python environment of the project
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed

NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: setup tile netlists layouts test clean

# Build every netlist and layout of the kit
tile: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# Render schematic netlists from the design files
build/netlist/%.spice: design/$(KIT)/%.toml src/ortdroopsizer/templates/%.sp.j2 \
		src/ortdroopsizer/templates/devices.j2 | $(INSTALLED)
	$(PYTHON) -m ortdroopsizer netlist --kit $(KIT) --block $* -o $@

# Turn design files into Tcl for Magic
build/layout/%_sizes.tcl: design/$(KIT)/%.toml layout/toml_to_tcl.py | $(INSTALLED)
	@mkdir -p $(dir $@)
	$(PYTHON) layout/toml_to_tcl.py $< -o $@

# Draw cell layouts in Magic
build/gds/%.gds: layout/$(KIT)/%.tcl build/layout/%_sizes.tcl $(wildcard layout/$(KIT)/lib/*.tcl) \
		layout/$(KIT)/chain_pitch.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	cd build/layout && SIZES=$(CURDIR)/build/layout/$*_sizes.tcl GDS=$(CURDIR)/$@ \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(KIT)/$*.tcl < /dev/null > $*_magic.log 2>&1 \
		|| (tail -30 $*_magic.log; exit 1)
	@test -s $@ || (echo "no GDS written for $*"; exit 1)

# Make the Python environment
setup: $(INSTALLED)

# Install the package when the environment is missing or older than its description.
# The stamp is written last, so that an install that stops half way is tried again.
$(INSTALLED): pyproject.toml
	@echo "setup: installing the package into $(VENV)"
	@rm -f $@
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	@touch $@

# Run the unit tests
test: | $(INSTALLED)
	$(PYTHON) -m pytest -q -s

clean:
	rm -rf build
