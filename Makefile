PYTHON ?= python3
VENV := .venv
PY := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,$(PYTHON))
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all setup netlists schematic fit-fresh fit agreement layout pex bands check-isf bias pn-breakdown voltages steer attempts trnoise correction size compare test pytest signoff clean

all: netlists layout pex

setup:
	test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'

# build/cells holds the fresh netlist and build/benches the osc bench made from it, and signoff's
# rebuilt check holds the committed copies to them
netlists:
	$(PY) -m kahtune.netlist

schematic: netlists
	cp build/cells/vco_core.spice cells/vco_core.spice
	cp build/benches/vco/osc.sp benches/vco/osc.sp

# build/fit holds the fresh device fit, and signoff's rebuilt check holds the committed fixture to it
fit-fresh:
	$(PY) -m kahtune.model.fit --out build/fit/sg13g2_lv_fit.toml

fit: fit-fresh
	cp build/fit/sg13g2_lv_fit.toml models/sg13g2_lv_fit.toml

# the agreement report is committed beside doc/model.rst, and the target still fails while a figure
# lies beyond what the sizing can absorb
agreement: schematic
	rm -f build/model/agreement.txt
	$(PY) -m kahtune.model.compare; status=$$?; \
	if [ -f build/model/agreement.txt ]; then cp build/model/agreement.txt doc/model_agreement.txt; fi; \
	exit $$status

layout:
	$(PY) -m kahtune.layout.vco_core

pex:
	$(PY) -m kahtune.pex

# the band of the extracted netlist in the ng form of the RF card and with pre_layout=1 beside the signed-off
# one, at tt_27, ss_0 and ff_0; the report is committed beside doc/report.rst
bands: netlists layout pex
	$(PY) -m kahtune.pex.forms
	cp build/forms/bands.txt doc/bands.txt

# the full impulse-sensitivity form at tt_27 against eq. 21 and the short form of the pn bench
check-isf: netlists layout pex
	$(PY) -m kahtune.isf.check

# the tail-gate low-pass rules and the bias network's power-up at every corner
bias: netlists layout pex
	$(PY) -m kahtune.bias

# the phase-noise breakdown at the point where signoff's pn bench read worst, from its last run
pn-breakdown:
	$(PY) -m kahtune.isf.worst

# the common mode's reach into the frequency and the phase-noise shares by lever at the band ends of tt_27,
# ss_0 and ff_85, about 15 CPU-minutes, not part of make test; STEER_FLAGS passes options, e.g.
# STEER_FLAGS="--jobs 4"; its report is committed beside doc/phase_noise.rst
steer: netlists layout pex
	$(PY) -m kahtune.isf.steer $(STEER_FLAGS)
	cp build/steer/steer.txt doc/steer.txt

# make steer on the schematic of each recorded attempt of design/attempts, about 15 CPU-minutes each; the
# reports are committed in doc/attempts
attempts:
	mkdir -p doc/attempts
	for design in design/attempts/*.toml; do \
	  name=$$(basename $$design .toml); \
	  $(PY) -m kahtune.netlist --design $$design --out build/attempts/$$name --benches build/attempts/$$name && \
	  $(PY) -m kahtune.isf.steer --netlist build/attempts/$$name/vco_core.spice --out build/attempts/$$name \
	    $(STEER_FLAGS) && \
	  cp build/attempts/$$name/steer.txt doc/attempts/$$name.txt || exit 1; \
	done

# the largest terminal-pair voltage and PMOS junction forward bias of the osc bench, from signoff's last run
voltages:
	$(PY) -m kahtune.voltages

# one transient-noise run at tt_27 and mid-band, about 1.6 CPU-hours, not part of make test; its
# report is committed beside doc/phase_noise.rst
trnoise: netlists layout pex
	$(PY) -m kahtune.isf.trnoise
	cp build/isf/trnoise.txt doc/trnoise.txt

# the committed point's band ends on its schematic and extracted netlist, which seed the search's correction
correction:
	$(PY) -m kahtune.size.correction

# the area search; SIZE_FLAGS passes options, e.g. SIZE_FLAGS="--method pymoo --seed 2"
size: setup
	$(VENV)/bin/python -m kahtune.size $(SIZE_FLAGS)

# every search method on the screen stage with five seeds; the report is committed beside doc/sizing.rst
compare: setup
	$(VENV)/bin/python -m kahtune.size.compare
	cp build/compare/compare.txt doc/compare.txt

pytest:
	$(PY) -m pytest -q

signoff: netlists fit-fresh layout pex
	signoff run signoff/vco.toml

# -k so that signoff still runs when an earlier check fails; the exit status still fails
test: setup
	$(MAKE) -k pytest check-isf bias signoff voltages pn-breakdown

clean:
	rm -rf build
