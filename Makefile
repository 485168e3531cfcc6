PYTHON ?= python3
CONFIG := signoff/aster_pixel.toml
BLOCK_CONFIGS := signoff/amp_core.toml signoff/unit_sources.toml signoff/sensor.toml signoff/macro.toml
CONFIGS := $(CONFIG) $(BLOCK_CONFIGS)
SIGNOFF_CORES ?= 8
BLOCK_CORES ?= 2
SWEEP_CORES ?= 6

include rtl/sequencer.mk
include layout/layout.mk
include flow/flow.mk
include doc/datasheet.mk

.PHONY: all deps test pytest signoff channel reltol crossings sweeps vbe-design layout layout-plot antenna clean

LAYOUTS := $(foreach cell,unit_sources sensor amp_core aster_pixel,build/layout/$(cell).gds)

all: build/rtl/sequencer_cosim.vvp $(LAYOUTS)

layout: $(LAYOUTS)

deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# The channel's configuration keeps every core busy for most of the run. The drawn blocks'
# configurations run beside it, one after another on two more cores, and fill the cores that its
# longest runs leave idle at the end. Every configuration runs whole whatever the verdict of another.
# The logs are printed in order once all have ended, then the pending list, and a failed verdict is
# kept as the exit code.
signoff: all deps
	@mkdir -p build/logs
	signoff run $(CONFIG) -j $(SIGNOFF_CORES) > build/logs/aster_pixel.log 2>&1 & channel=$$!; \
	status=0; for config in $(BLOCK_CONFIGS); do \
		signoff run $$config -j $(BLOCK_CORES) > build/logs/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$channel || status=1; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: pytest antenna signoff

channel: all deps
	signoff sim $(CONFIG) channel --corner tt --out build/channel

# Reading at tt with reltol cut ten-fold, against the configured 1e-4.
reltol: all deps
	signoff sim $(CONFIG) channel --corner tt --out build/reltol/base
	signoff sim $(CONFIG) channel --corner tt --out build/reltol/tight -D reltol=1e-5

# Each block's shortest bench and the channel at the crossings of the corners, outside CI.
crossings: all deps
	signoff run crossings/crossings.toml

# The model's sweeps from block runs at each corner, outside CI. The curves go to build/sweeps/.
sweeps: all deps
	signoff run sweeps/sweeps.toml -j $(SWEEP_CORES)

# The VBE mode's design constants from the model at tt, outside CI. The generated module is copied
# into the sources, where it is committed.
vbe-design: all deps
	signoff sim sweeps/sweeps.toml vbe_design --corner tt --out build/vbe_design
	cp build/vbe_design/spec/vbe_design/tt/vbe_constants.py aster_pixel/vbe_constants.py

clean:
	rm -rf build
