# LAYOUT
# Each cell script has KLayout write the kit's PCells that Magic cannot draw, then Magic draws the
# cell and writes its GDS. The GDS is built here and never committed.
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl layout/*.py)

build/layout/%.gds: $(LAYOUT_SOURCES)
	@mkdir -p $(dir $@)
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	test -s $@
	grep "^$* size" build/layout/$*.log

# Pictures of the macro and of amp_core for the documents, made from the built GDS
layout-plot: build/layout/aster_pixel.gds build/layout/amp_core.gds doc/plot_layout.py
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/layout/aster_pixel.gds doc/aster_pixel_layout.png
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/layout/amp_core.gds doc/amp_core_layout.png
