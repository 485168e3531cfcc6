PYTHON ?= python3
CONFIG := signoff/aster_pixel.toml

include rtl/sequencer.mk

.PHONY: all deps test pytest signoff channel reltol crossings clean

all: build/rtl/sequencer_cosim.vvp

deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# The pending list is printed whatever the verdict, and the verdict is kept as the exit code.
signoff: all deps
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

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

clean:
	rm -rf build
