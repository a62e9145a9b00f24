# Build of the wake-up receiver supply

KIT ?= sky130
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := strongarm

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: setup tile netlists layouts test clean

# Build every netlist and layout of the kit
tile: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# Render schematic netlists from the design files
build/netlist/%.spice: design/$(KIT)/%.toml src/ortdroopsizer/templates/%.sp.j2
	PYTHONPATH=src $(PYTHON) -m ortdroopsizer netlist --kit $(KIT) --block $* -o $@

# Turn design files into Tcl for Magic
build/layout/%_sizes.tcl: design/$(KIT)/%.toml layout/toml_to_tcl.py
	@mkdir -p $(dir $@)
	$(PYTHON) layout/toml_to_tcl.py $< -o $@

# Draw cell layouts in Magic
build/gds/%.gds: layout/$(KIT)/%.tcl build/layout/%_sizes.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	cd build/layout && SIZES=$(CURDIR)/build/layout/$*_sizes.tcl GDS=$(CURDIR)/$@ \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(KIT)/$*.tcl < /dev/null > $*_magic.log 2>&1 \
		|| (tail -30 $*_magic.log; exit 1)
	@test -s $@ || (echo "no GDS written for $*"; exit 1)

# Make the Python environment
setup:
	python3 -m venv .venv
	.venv/bin/pip install -q -e '.[test]'

# Run the unit tests
test:
	$(PYTHON) -m pytest -q -s

clean:
	rm -rf build
