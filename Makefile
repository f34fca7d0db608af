# wamul build

PYTHON ?= python3
VENV = .venv
# Run the package from this folder, not through the installed script, so that a patched
# copy of the project (signoff's faults) runs its own sources.
WAMUL = $(VENV)/bin/python -m wamul.cli
CELLS = nand2_1 aoi21_1 mfa_1 ama1_1 ama4_1 nand2_2 nor2_1 oai21_1 aoi22_1
# ngspice processes at once; empty means one per core that this process may run on
WORKERS ?=
WORKER_OPTION = $(if $(WORKERS),--workers $(WORKERS))
corners ?= base
CHAR_CORNERS_base = tt,ss
CHAR_CORNERS_all = tt,ss,ff
CHAR_CORNERS = $(CHAR_CORNERS_$(corners))
# cores of the place-and-route flow
FLOW_CORES ?= $(shell nproc)
ROUTED = build/block/lib/6_final.odb
STUDY_ROUTED = build/study/em4/wamul/6_final.odb build/study/em4/kit/6_final.odb

.PHONY: all setup cells char benchmark metrics-benchmark lib views block prove study study-em1 study-em4 signoff check test clean

all: signoff

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

cells: setup
	$(WAMUL) cell $(CELLS) --out build

# characterise from the extracted netlists; this runs ngspice
char: cells
	$(WAMUL) char $(CELLS) --corners $(CHAR_CORNERS) --out build $(WORKER_OPTION)

# the same, timed, with a projection of the whole release
benchmark: cells
	$(VENV)/bin/python benches/char_benchmark.py --out build $(WORKER_OPTION)

# time the exhaustive error metrics on one core
metrics-benchmark: setup
	$(VENV)/bin/python benches/metrics_benchmark.py

# merge the views and write the Verilog models; no ngspice
lib: cells
	$(WAMUL) lib --build build --corners $(CHAR_CORNERS)

# copy the views to commit; CI never runs this
views: lib
	mkdir -p lef liberty verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	for corner in $(subst $(comma), ,$(CHAR_CORNERS)); do \
	    mkdir -p liberty/$$corner && cp build/liberty/$$corner/*.lib liberty/$$corner/ && \
	    cp build/liberty/wamul_$$corner.lib liberty/ ; \
	done

# route the library block from the committed LEF and Liberty and the drawn GDS
block: cells
	$(WAMUL) block lib --out build/block
	WAMUL_CELLS="$(CELLS)" flow/route.sh $(FLOW_CORES)

$(ROUTED):
	$(MAKE) block

$(STUDY_ROUTED):
	$(MAKE) study-em4

# prove the routed arrays over every operand pair, and time them at tt and ss
prove: $(ROUTED)
	$(WAMUL) block em1 --routed build/block/lib
	$(WAMUL) block em4 --routed build/block/lib

# set each array variant beside the same array from kit cells and write doc/study_VARIANT.md
study: study-em1 study-em4

study-em1 study-em4: setup
	$(WAMUL) block $(subst study-,,$@) --cores $(FLOW_CORES)

signoff: char lib block prove
	signoff run signoff/wamul.toml -D corners=$(corners)

check: cells
	$(WAMUL) check

test: cells $(ROUTED) $(STUDY_ROUTED)
	$(VENV)/bin/python -m pytest tests

clean:
	rm -rf build

comma := ,
