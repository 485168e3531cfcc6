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

# ANTENNA
# The kit's antenna deck on each drawn cell alone and on the macro, on one thread, each into its own
# run folder. signoff runs no antenna rules on an analog block, so this target stands in for them.
# The deck exits 1 on any violation, and its report is read as well, so that a run that wrote no
# report or an unreadable one fails too.
ANTENNA_DECK = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
ANTENNA_CELLS := unit_sources sensor amp_core aster_pixel

antenna: $(foreach cell,$(ANTENNA_CELLS),build/layout/$(cell).gds) layout/antenna_report.py
	@status=0; for cell in $(ANTENNA_CELLS); do \
		folder=build/antenna/$$cell; rm -rf $$folder; mkdir -p $$folder; \
		if ! test -s build/layout/$$cell.gds; then echo "antenna: build/layout/$$cell.gds is missing"; status=1; continue; fi; \
		$(KLAYOUT_PYTHON) $(ANTENNA_DECK) --path=build/layout/$$cell.gds --topcell=$$cell --antenna_only --mp=1 \
			--run_dir=$$folder > $$folder/deck.log 2>&1 || { echo "antenna: the deck failed on $$cell, see $$folder/deck.log"; status=1; }; \
		$(PYTHON) layout/antenna_report.py $$folder/$${cell}_$${cell}_antenna.lyrdb || status=1; \
	done; exit $$status
