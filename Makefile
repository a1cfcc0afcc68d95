# Hilt-Ramp: build, tests and benches

CONFIG := signoff/hilt_ramp.toml
CORNER ?= tt
BENCHES := gain inl offset noise power calibration frame fast logic

.PHONY: all rtl test pytest signoff record $(BENCHES) clean

all: rtl

rtl: build/rtl/cal_search.vvp

build/rtl/cal_search.vvp: rtl/cal_search.sv rtl/cal_search_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

pytest:
	python3 -m pytest -q -rP tests

signoff: rtl
	signoff run $(CONFIG)

test: pytest signoff

# one bench at one corner, e.g. make frame CORNER=ss_cold
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
