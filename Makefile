PYTHON := build/venv/bin/python
PACKAGES := numpy matplotlib pytest gdstk
export PYTHONPATH := $(CURDIR)

.PHONY: venv sim check signoff tables crossings precision planted clean

venv: build/venv/ready

build/venv/ready:
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet $(PACKAGES)
	touch $@

# SINE BENCH AT TYPICAL
sim: venv
	signoff sim signoff/slimcopy.toml sine --corner tt --out build/sine
	$(PYTHON) scripts/plot_sine.py build/sine/spec/sine/tt/sine.raw build/sine.png

check: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run signoff/slimcopy.toml

# RECORDS OUTSIDE CI
crossings: venv
	$(PYTHON) scripts/records.py crossings

precision: venv
	$(PYTHON) scripts/records.py precision

planted: venv
	$(PYTHON) scripts/records.py planted

# GM/ID TABLES
tables: venv
	$(PYTHON) sizing/gmid.py

clean:
	rm -rf build
