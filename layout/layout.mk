# Driver core layout
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_NETLISTS := build/xschem/pp_pair.spice build/xschem/range_switch.spice spice/core.sp

.PHONY: layout layout-png layout-schematic layout-extracted

layout: build/layout/core.gds build/layout/core_schematic.spice

# Draw the core from the netlists' sizes
# Magic exits 0 after an error in the script, so its log is checked as well.
build/layout/core.gds: layout/core.tcl $(LAYOUT_NETLISTS)
	@mkdir -p build/layout
	@echo "layout core"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl >build/layout/core.log 2>&1 || { cat build/layout/core.log; exit 1; }
	@! grep '^Error parsing' build/layout/core.log || { rm -f $@; exit 1; }
	@grep '^layout:' build/layout/core.log

layout-schematic: build/layout/core_schematic.spice

# Core with its leaf cells, less the pair's estimated wire loads that the drawn wiring replaces
build/layout/core_schematic.spice: $(LAYOUT_NETLISTS) layout/layout.mk
	@mkdir -p build/layout
	@echo "schematic core"
	@{ echo "* Driver core, schematic for layout versus schematic"; \
	  grep -v '^C' build/xschem/pp_pair.spice; \
	  cat build/xschem/range_switch.spice; \
	  sed -n '/^\.subckt core/,/^\.ends/p' spice/core.sp; } | sed -e 's/[[:space:]][$$;].*//' >$@

layout-extracted: build/layout/core_extracted.spice

# Magic's extraction with equal parallel fingers of each MOS device grouped by m
build/layout/core_extracted.spice: build/layout/core.gds build/layout/core_schematic.spice layout/extract
	signoff extract -D merged= signoff/core.toml core
	python3 layout/extract build/extracted/core.spice build/layout/core_schematic.spice $@

layout-png: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py build/layout/core.gds $@
