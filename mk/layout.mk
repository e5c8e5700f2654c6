# drawn core: Magic draws it from the kit's device generators, a short step adds the
# resistor markers that Magic leaves out, and the GDS stays in build/

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl) layout/markers.py

.PHONY: layout

layout: build/gds/vtia_core.gds

build/gds/vtia_core.gds: $(LAYOUT_SOURCES) $(VENV)/bin/pytest
	rm -rf build/layout
	mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vtia_core.tcl < /dev/null > magic.log 2>&1
	@if grep -q -i "^error\|error while\|invalid command" build/layout/magic.log || [ ! -s build/layout/vtia_core.gds ]; then \
		echo "magic did not draw vtia_core, see build/layout/magic.log"; exit 1; fi
	$(VENV)/bin/python layout/markers.py build/layout/vtia_core.gds $@

# the layout picture in doc/ is made by this target and committed
.PHONY: layout-png
layout-png: build/gds/vtia_core.gds
	$(VENV)/bin/python layout/plot.py $< doc/vtia_core.png

# wiring capacitance of out and in on the extracted core
.PHONY: wiring
wiring: build/gds/vtia_core.gds
	$(SIGNOFF) extract $(CORE_CONFIG) vtia_core
	$(VENV)/bin/python layout/net_cap.py build/extracted/vtia_core.spice out
	$(VENV)/bin/python layout/net_cap.py build/extracted/vtia_core.spice in
