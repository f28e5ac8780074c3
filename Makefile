PYTHON := .venv/bin/python
PYTHON_SYSTEM ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: venv gmid demo layout layout-png unit signoff test clean

venv: .venv/.installed

.venv/.installed: requirements.txt
	$(PYTHON_SYSTEM) -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

gmid: venv
	$(PYTHON) tools/gmid.py

demo: venv
	$(PYTHON) tools/demo.py

layout: venv
	$(PYTHON) layout/notch1.py build/layout/galtone_notch1.gds

# docs/notch1_layout.png, with the klayout module of the machine's EDA Python
layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/galtone_notch1.gds docs/notch1_layout.png

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout
	@for config in $(SIGNOFF_CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
