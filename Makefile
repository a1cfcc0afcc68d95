# Hilt-Ramp: build, tests and benches

CONFIG := signoff/hilt_ramp.toml
CONFIGS := signoff/hilt_ramp_core.toml signoff/hilt_ramp.toml
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
BENCHES := gain inl offset noise power calibration frame fast startup logic

.PHONY: all rtl test pytest signoff record $(BENCHES) clean

all: rtl

rtl: build/rtl/cal_search.vvp

build/rtl/cal_search.vvp: rtl/cal_search.sv rtl/cal_search_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

pytest:
	python3 -m pytest -q -rP tests

# every configuration runs whole, even after one has failed
signoff: rtl layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# one bench at one corner, e.g. make frame CORNER=ss_cold
$(BENCHES): rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build

# drawn core blocks, written to build/gds
.PHONY: layout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# block benches at the crossed corners, outside CI, written to build/signoff/crossed
CROSSED_CORNERS := ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,sf_cold,sf_hot,fs_cold,fs_hot,mim_wcs_ff,mim_bcs_ss
.PHONY: crossed
crossed:
	signoff sim benches/crossed/corners.toml cds_sampler ramp_source zcd out_switch strongarm --corner $(CROSSED_CORNERS) -j 2
