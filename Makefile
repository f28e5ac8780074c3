PYTHON := .venv/bin/python
PYTHON_SYSTEM ?= python3
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: venv gmid demo unit signoff test clean

venv: .venv/.installed

.venv/.installed: requirements.txt
	$(PYTHON_SYSTEM) -m venv .venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

gmid: venv
	$(PYTHON) tools/gmid.py

demo: venv
	$(PYTHON) tools/demo.py

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@for config in $(SIGNOFF_CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
