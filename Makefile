# homingtimer: build, tests, benches and sign-off

PYTHON  ?= python3
CONFIG  := signoff/homingtimer.toml
BLOCKS  := benches/blocks.toml
CORNERS := tt,ss_cold,ff_hot
export TMPDIR ?= /tmp

.PHONY: all logic test typical blocks signoff clean

all: logic

logic:
	$(MAKE) -C logic

test: logic
	$(PYTHON) -m pytest -q tests

# eight intervals converted at typical, printed as a table
typical: logic
	signoff sim $(CONFIG) tdc --corner tt
	$(PYTHON) benches/tdc_table.py build/signoff/homingtimer.sim.tdc/spec/tdc/tt/command.log

# short block decks outside CI: edge gate delays, prescaler d_p
blocks:
	signoff sim $(BLOCKS) edge_gate prescaler --corner $(CORNERS)

signoff: logic
	signoff run $(CONFIG)

clean:
	rm -rf build
