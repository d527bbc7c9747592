# noarc build and checks

PYTHON ?= python3
CONFIG := signoff/noarc.toml
CORNER ?= typical

.PHONY: all tables rtl test converter review signoff clean

all: rtl

# sizing tables from the kit's devices
tables:
	$(PYTHON) design/gmid.py
	$(PYTHON) design/delay.py

# controller for the d_cosim runs
rtl: build/rtl/noarc_ctrl_cosim.vvp

build/rtl/noarc_ctrl_cosim.vvp: rtl/noarc_ctrl.sv rtl/noarc_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/noarc_ctrl.sv rtl/noarc_ctrl_cosim.sv

# own tests
test: rtl
	$(PYTHON) -m pytest -v tests

# whole converter at one corner, codes printed
converter: rtl
	signoff sim $(CONFIG) converter --corner $(CORNER)

# design review benches, results kept in runs/review.txt
review: rtl
	mkdir -p runs
	scripts/review.sh > runs/review.txt
	cat runs/review.txt

# sign-off, every check at every corner
signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
