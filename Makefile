PYTHON := build/venv/bin/python
PACKAGES := numpy matplotlib pytest gdstk
export PYTHONPATH := $(CURDIR)

.PHONY: venv sim check signoff tables gds layout-plot crossings precision planted ripple-split margins plots model-corners sndr clean

venv: build/venv/ready

build/venv/ready:
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet $(PACKAGES)
	touch $@

# SINE BENCH AT TYPICAL
sim: venv gds
	signoff sim signoff/slimcopy.toml sine --corner tt --out build/sine
	$(PYTHON) scripts/plot_sine.py build/sine/spec/sine/tt/sine.raw build/sine.png

check: venv
	$(PYTHON) -m pytest -q tests

signoff: venv gds
	signoff run signoff/slimcopy.toml

# DRAWN MEMORY CELL
gds: venv
	$(PYTHON) layout/sc_memcell.py build/gds/sc_memcell.gds

layout-plot: gds
	$(PYTHON) scripts/plot_layout.py build/gds/sc_memcell.gds doc/sc_memcell_layout.png

# RECORDS OUTSIDE CI
crossings: venv gds
	$(PYTHON) scripts/records.py crossings

precision: venv gds
	$(PYTHON) scripts/records.py precision

planted: venv gds
	$(PYTHON) scripts/records.py planted

# Held ripple split by path with ideal stand-ins, at tt and slow
ripple-split: venv gds
	$(PYTHON) scripts/ripple_split.py --corner tt,slow

# Operating margins at every corner and at 3.0 V and 85 C, tables for doc/margins.md
margins: venv gds
	signoff sim signoff/slimcopy.toml margins --corner tt,slow,fast,sf,fs -j 5 --out build/margins
	signoff sim signoff/slimcopy.toml margins --corner slow,tt,fast --at vdd=3.0 --at temp=85 -j 3 --out build/margins_hot
	$(PYTHON) scripts/margins_tables.py build/margins build/margins_hot

# DATASHEET CURVES
plots: venv gds
	$(PYTHON) scripts/plot_datasheet.py

# BEHAVIOURAL MODEL
# The model bench builds the model from block runs at each corner and writes its parameters
# beside its log, and the SNDR record runs on the tt parameters.
model-corners: venv gds
	signoff sim signoff/slimcopy.toml model --corner tt,slow,fast,sf,fs -j 2 --out build/model

sndr: venv gds
	signoff sim signoff/slimcopy.toml model --corner tt --out build/sndr
	$(PYTHON) scripts/sndr.py build/sndr/spec/model/tt/model.json doc/sndr_spectrum.png doc/sndr.md

# GM/ID TABLES
tables: venv
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
