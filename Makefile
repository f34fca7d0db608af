# wamul build

PYTHON ?= python3
VENV = .venv
WAMUL = $(VENV)/bin/wamul
CELLS = nand2_1 aoi21_1
corners ?= base

.PHONY: all setup cells views signoff check test clean

all: signoff

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

cells: setup
	$(WAMUL) cell $(CELLS) --out build

# copy the views to commit; CI never runs this
views: cells
	mkdir -p lef verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

signoff: cells
	signoff run signoff/wamul.toml -D corners=$(corners)

check: cells
	$(WAMUL) check

test: cells
	$(VENV)/bin/python -m pytest tests

clean:
	rm -rf build
