# homingtimer: build, tests, benches and sign-off

PYTHON  ?= python3
CONFIG  := signoff/homingtimer.toml
BLOCKS  := benches/blocks.toml
CORNERS := tt,ss_cold,ff_hot
export TMPDIR ?= /tmp

.PHONY: all setup logic test typical blocks zones bias-op residue-sweep lsb-sweep crossings layout flow signoff plots clean

all: logic layout

# Debian and PyPI packages; ngspice, Verilator, Icarus, Yosys, signoff and the kit come with the machine
setup:
	if command -v apt-get >/dev/null; then apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make g++ >/dev/null; fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib gdstk
	@for tool in ngspice verilator iverilog vvp yosys sta signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "missing kit ihp-sg13g2 under PDK_ROOT"; exit 1; }

logic:
	$(MAKE) -C logic

test: logic
	$(PYTHON) -m pytest -q tests

# eight intervals converted at typical, printed as a table
typical: logic layout
	signoff sim $(CONFIG) tdc --corner tt
	$(PYTHON) benches/tdc_table.py build/signoff/homingtimer.sim.tdc/spec/tdc/tt/command.log

# short block decks outside CI: edge gate delays, prescaler d_p
blocks:
	signoff sim $(BLOCKS) edge_gate prescaler --corner $(CORNERS)

# double-sampling margins in the whole TDC
zones: logic
	signoff sim benches/zones.toml zones --corner $(CORNERS)

# bias operating points, both ends of ITRIM
bias-op:
	$(PYTHON) design/bias_op.py

# comparator latch ratio sweep
residue-sweep:
	$(PYTHON) design/residue_sweep.py
	$(PYTHON) doc/plot_residue.py

# LSB against ITRIM on the extracted ring, three corners
# The figure is drawn from the new table even when runs failed, and make still fails then.
lsb-sweep: layout
	$(PYTHON) design/lsb_itrim.py; status=$$?; $(PYTHON) doc/plot_lsb_itrim.py && exit $$status

# crossing corners, split supplies
crossings: logic layout
	$(PYTHON) design/crossings.py

# drawn ring GDS
layout:
	$(PYTHON) layout/ring.py

# logic through the stock OpenROAD flow on two threads, about 4 minutes; writes
# logic/flow/capture_tree.csv
flow:
	$(PYTHON) benches/flow.py --write

signoff: logic layout
	signoff run $(CONFIG)
	signoff run signoff/tdc_ring.toml

# README figures from the last signoff run
plots:
	$(PYTHON) doc/plot_transfer.py $(foreach c,tt ff_hot ss_cold,build/signoff/homingtimer/spec/tdc/$(c)/command.log)
	$(PYTHON) doc/plot_dnl.py --worst build/signoff/homingtimer/spec/model
	$(PYTHON) benches/cpu_times.py build/signoff/homingtimer/spec

clean:
	rm -rf build
