PYTHON ?= python3

.PHONY: all logic test clean

all: logic

# LOGIC
build/ldo_trim.vvp: rtl/ldo_trim.sv rtl/ldo_trim_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

logic: build/ldo_trim.vvp

test: all
	$(PYTHON) -m unittest discover -s tests -v

clean:
	rm -rf build
