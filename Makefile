# sawlm build and checks
PYTHON ?= python3
OSDI := build/vcsel.osdi
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := sawlm_pga
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all setup osdi pytest layout layout-plot signoff check eye clean

all: osdi

# Python packages that the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest numpy matplotlib

osdi: $(OSDI)

$(OSDI): models/vcsel.va
	mkdir -p build
	openvaf -o $@ $<

# drawn blocks, one script each, written to build/gds/
layout:
	for cell in $(LAYOUTS); do $(KLAYOUT) -r layout/$$cell.py || exit 1; done

layout-plot: layout
	$(KLAYOUT) -r layout/plot.py

pytest: setup osdi
	$(PYTHON) -m pytest -q tests

# every configuration, then the open items
signoff: osdi layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

check: pytest signoff

# the eye at the typical corner, with its plot in doc/
eye: setup osdi
	signoff sim signoff/sawlm.toml eye --corner tt --samples 0
	$(PYTHON) -m sawlm.plot

clean:
	rm -rf build spec
