PYTHON ?= python3
CONFIG := signoff/sensor.toml
# Whole-circuit benches start idle from an operating point with the bias settled, so their control
# is built with a warm-up of two clk_ctrl cycles. The product default is set in rtl/control.sv.
BENCH_WARMUP := 2

.PHONY: all build convert unit-tests logic signoff pending test clean

all: build

build: build/control/control_cells.spice

build/control/control_cells.spice: rtl/control.sv scripts/control_cells.sh
	bash scripts/control_cells.sh $(BENCH_WARMUP)

convert: build
	signoff sim $(CONFIG) convert --corner tt

unit-tests:
	$(PYTHON) -m pytest -q tests

logic:
	bash scripts/logic_bench.sh

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit-tests build pending signoff

clean:
	rm -rf build spec
