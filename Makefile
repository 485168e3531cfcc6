PYTHON ?= python3
CONFIG := signoff/aster_pixel.toml
CONFIGS := signoff/aster_pixel.toml signoff/amp_core.toml
SWEEP_CORES ?= 6

include rtl/sequencer.mk
include layout/layout.mk
include flow/flow.mk
include doc/datasheet.mk

.PHONY: all deps test pytest signoff channel reltol crossings sweeps layout layout-plot clean

LAYOUTS := $(foreach cell,unit_sources sensor amp_core,build/layout/$(cell).gds)

all: build/rtl/sequencer_cosim.vvp $(LAYOUTS)

layout: $(LAYOUTS)

deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration runs whole whatever the verdict of the one before. The pending list is
# printed once, and a failed verdict is kept as the exit code.
signoff: all deps
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: pytest signoff

channel: all deps
	signoff sim $(CONFIG) channel --corner tt --out build/channel

# Reading at tt with reltol cut ten-fold, against the configured tolerance.
reltol: all deps
	signoff sim $(CONFIG) channel --corner tt --out build/reltol/base
	signoff sim $(CONFIG) channel --corner tt --out build/reltol/tight -D reltol=1e-6

# Each block's shortest bench and the channel at the crossings of the corners, outside CI.
crossings: all deps
	signoff run crossings/crossings.toml

# The model's sweeps from block runs at each corner, outside CI. The curves go to build/sweeps/.
sweeps: all deps
	signoff run sweeps/sweeps.toml -j $(SWEEP_CORES)

clean:
	rm -rf build
