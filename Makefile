# Hilt-Ramp: build, tests and benches

CONFIG := signoff/hilt_ramp.toml
CONFIGS := signoff/hilt_ramp_core.toml signoff/hilt_ramp.toml
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
BENCHES := gain inl offset noise power calibration frame fast startup stress logic model

.PHONY: all rtl test pytest signoff record $(BENCHES) flow clean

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

# cal_search through the OpenROAD flow, written to build/flow
flow:
	sh flow/run.sh

clean:
	rm -rf build

# drawn core blocks, written to build/gds
.PHONY: layout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# block benches at the crossed corners, outside CI, written under build/signoff
CROSSED_CORNERS := ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,sf_cold,sf_hot,fs_cold,fs_hot,mim_wcs_ff,mim_bcs_ss
.PHONY: crossed
crossed:
	signoff sim benches/crossed/corners.toml cds_sampler ramp_source zcd out_switch strongarm --corner $(CROSSED_CORNERS) -j 2

# recorded mismatch sweeps, outside CI; each writes records/BENCH_mismatch_CORNERS.md
SWEEP_CORNERS ?= tt,ss_cold,ff_hot
SWEEP_JOBS ?= 4
comma := ,
SWEEP_NAME = $*_mismatch_$(subst $(comma),_,$(SWEEP_CORNERS))
.PHONY: sweep-gain sweep-offset sweep-frame
# failing samples are recorded too, and then fail the target
sweep-gain sweep-offset sweep-frame: sweep-%: rtl layout
	mkdir -p records
	status=0; \
	source="$$(python3 -m measure.record --source)"; \
	signoff sim $(CONFIG) $* --corner $(SWEEP_CORNERS) --samples $(SAMPLES_$*) -j $(SWEEP_JOBS) --out build/signoff/sweep_$* || status=1; \
	python3 -m measure.record build/signoff/sweep_$* "make sweep-$* SWEEP_CORNERS=$(SWEEP_CORNERS) SAMPLES_$*=$(SAMPLES_$*)" "$$source" > build/signoff/sweep_$*.md && \
	mv build/signoff/sweep_$*.md records/$(SWEEP_NAME).md && exit $$status
SAMPLES_gain := 20
SAMPLES_offset := 20
SAMPLES_frame := 10

# picture of the drawn core, written to doc/core.png
.PHONY: plot
plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py

# datasheet plots and results table from one signoff output folder, e.g.
# make plots RUN=build/signoff RUN_NAME="the clean-clone CI run of commit 530768f"
RUN ?= build/signoff
.PHONY: plots
plots:
	python3 -m doc.plots $(RUN) "$(RUN_NAME)"

# A row of columns through the model, outside CI. Mismatch samples of the block terms
# come first (row-blocks), then model/row.py writes records/row_COLUMNS.md from them.
ROW_COLUMNS ?= 4096
ROW_ROWS ?= 8
ROW_SAMPLES ?= 10
ROW_SEED ?= 1
ROW_RUN ?= build/signoff/row
ROW_MODEL ?= model/hilt_ramp.sv
.PHONY: row row-blocks row-columns
row: row-blocks
	$(MAKE) row-columns

# the run's source is taken before it starts, since --out empties the folder
row-blocks: rtl layout
	source="$$(python3 -m measure.record --source)"; \
	signoff sim benches/row/row.toml row --samples $(ROW_SAMPLES) -j 2 --out $(ROW_RUN) && \
	printf '%s\n%s\n' "make row-blocks ROW_SAMPLES=$(ROW_SAMPLES)" "$$source" > $(ROW_RUN)/source.txt

row-columns: rtl
	mkdir -p records
	python3 -m model.row $(ROW_RUN) --columns $(ROW_COLUMNS) --rows $(ROW_ROWS) --seed $(ROW_SEED) \
		--model $(ROW_MODEL) --record records/row_$(ROW_COLUMNS).md \
		--command "make row-columns ROW_COLUMNS=$(ROW_COLUMNS) ROW_ROWS=$(ROW_ROWS) ROW_SEED=$(ROW_SEED) ROW_MODEL=$(ROW_MODEL)"
