PYTHON ?= .venv/bin/python
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt

.PHONY: rows setup netlist test lane bench-lane plots plants channel signoff crossed tapscan cm-study cm-plot clean flow layout-image

setup: .venv/done netlist

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# Junction areas and perimeters are added to every device from its fin count (donbridge/junctions.py).
build/netlist/%.spice: xschem/%.sch xschem/xschemrc donbridge/junctions.py
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol is missing"; exit 1; }
	python3 -m donbridge.junctions $@

test: setup
	$(PYTHON) -m pytest -q tests

# Each ngspice run shows as it starts and ends, and the last line names the rows missed.
# The exit status is signoff's: 0 when every row of the lane at this corner is met.
lane: setup
	@mkdir -p build/lane
	PATH=$(CURDIR)/.venv/bin:$$PATH $(PYTHON) -m donbridge.follow --label "lane at $(CORNER)" \
	  --progress build/lane/progress.txt --log build/lane/signoff.log -- \
	  signoff sim signoff/tx.toml lane --corner $(CORNER) --at wire_scale=1

signoff: setup
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run signoff/tx.toml

clean:
	rm -rf build

# CPU seconds a simulated bit and peak memory of the tt lane, every ngspice run of the bench counted.
# signoff sim exits 1 while a row is missed, so the figures are read whatever its verdict.
bench-lane: setup
	-PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim signoff/tx.toml lane --corner tt --at wire_scale=1
	@grep -E '^(cpu_s_per_bit|op_cpu_s|peak_mem_mb|bits_simulated) = ' build/signoff/tx.sim.lane/spec/lane/tt_wire_scale_1.0/command.log | tee build/bench-lane.txt

plots: setup
	.venv/bin/python -m donbridge.channel --plot doc/img/channel_loss.png
	-PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim signoff/tx.toml lane --corner tt --at wire_scale=1
	.venv/bin/python -m donbridge.plots --eye build/signoff/tx.sim.lane/spec/lane/tt_wire_scale_1.0/lane_waves.npz --output doc/img/eye_tt.png
	.venv/bin/python -m donbridge.plots --training build/signoff/tx.sim.lane/spec/lane/tt_wire_scale_1.0/rtl/train.json --output doc/img/training_tt.png
	.venv/bin/python -m donbridge.plots --margin build/signoff/tx/spec/lane/ss/model.json --output doc/img/margin_ss.png \
	  --title "margin scan at ss, link model of the sign-off run's lane bench"

# Every sign-off row with its figure at each point, from a whole signoff run's folder.
# make rows RUN=build/signoff/tx LABEL="run J, signoff run of commit abc1234"
RUN ?= build/signoff/tx
rows: setup
	@test -n "$(LABEL)" || { echo "rows: name the run with LABEL=..."; exit 1; }
	.venv/bin/python -m donbridge.rows_table --run $(RUN) --label "$(LABEL)" --output doc/rows.md

# PLANTS FOR THE LOGIC BENCH
# The train bench's block runs at each corner, kept as tests/cases/plant_CORNER.json. signoff sim
# exits 1 while a row is missed, so the plant is taken whatever its verdict, and a missing
# plant stops the target.
PLANT_CORNERS := tt ss ff

plants: setup $(PLANT_CORNERS:%=tests/cases/plant_%.json)

tests/cases/plant_%.json: FORCE
	@rm -rf build/plants/$*
	@mkdir -p build/plants tests/cases
	-PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim signoff/tx.toml train --corner $* --at wire_scale=1 -j 1 \
	  --out build/plants/$* > build/plants/$*.log 2>&1
	@found=$$(ls build/plants/$*/spec/train/*/plant.json 2>/dev/null); \
	  test "$$(echo "$$found" | wc -w)" = 1 || { echo "plants: no single plant at $*; see build/plants/$*.log"; exit 1; }; \
	  cp $$found $@

FORCE:

# bench/channel.spice is generated; this rewrites it from the RLGC model
channel: setup
	.venv/bin/python -m donbridge.channel --write bench/channel.spice

# CROSSED CORNERS
# Crossings of the specification's ranges that are not locked corners, run on each block's
# own bench outside CI. A bench that fails here leaves its log and goes on to the next.
CROSSED_BENCHES := serializer cmfb driver zqcomp
CROSSINGS := ss_cold ff_hot_low ss_low_rc ff_high_rc
crossing_ss_cold := --corner ss --at temp=0
crossing_ff_hot_low := --corner ff --at temp=100 --at vdd=0.665
crossing_ss_low_rc := --corner ss --at rspread=0.8 --at cspread=0.9 --at lspread=0.9
crossing_ff_high_rc := --corner ff --at rspread=1.2 --at cspread=1.1 --at lspread=1.1
CROSSED_RUNS := $(foreach bench,$(CROSSED_BENCHES),$(foreach crossing,$(CROSSINGS),build/crossed/$(bench).$(crossing).txt))
# The T-coils against the capacitors they compensate: inductors at the other end of their spread
# from every capacitor, on the benches that carry the coils (train for the return loss).
COIL_BENCHES := driver cmfb train
COIL_CROSSINGS := ss_short_coil ff_long_coil
crossing_ss_short_coil := --corner ss --at lspread=0.9
crossing_ff_long_coil := --corner ff --at lspread=1.1
CROSSED_RUNS += $(foreach bench,$(COIL_BENCHES),$(foreach crossing,$(COIL_CROSSINGS),build/crossed/$(bench).$(crossing).txt))

crossed: setup $(CROSSED_RUNS)
	@cat $(CROSSED_RUNS) | grep -E '^(row |.*: .*=|.*failed|.*error)' | tee build/crossed/summary.txt

build/crossed/%.txt: netlist
	@mkdir -p build/crossed
	-PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim signoff/tx.toml $(word 1,$(subst ., ,$*)) \
	  $(crossing_$(word 2,$(subst ., ,$*))) -j 1 --out build/crossed/$* > $@ 2>&1

# TAP CODE AGAINST THE LANE
# The tt lane at the trained tap code, one code above it and one and two below, with the model's
# eye at each (design-review V3 and W3). Each run trains as the lane bench does and then moves the code.
TAPSCAN_OFFSETS := 1 0 -1 -2

tapscan: setup $(TAPSCAN_OFFSETS:%=build/tapscan/offset_%.txt)
	.venv/bin/python -m donbridge.tapscan $(TAPSCAN_OFFSETS:%=build/tapscan/offset_%) | tee build/tapscan/summary.txt

build/tapscan/offset_%.txt: netlist
	@mkdir -p build/tapscan
	-DONBRIDGE_TAP_OFFSET=$* PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim signoff/tx.toml lane --corner tt \
	  --at wire_scale=1 -j 1 --out build/tapscan/offset_$* > $@ 2>&1

# LOGIC FLOW
# The stock ORFS flow of asap7 on tx_top, from RTL to detailed routing, in FLOW_WORK.
# FLOW_STAGE names the ORFS target it stops at (grt after global routing).
FLOW_WORK ?= $(CURDIR)/build/flow
ORFS = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk PROJECT_ROOT=$(CURDIR) WORK_HOME=$(FLOW_WORK)

flow:
	$(ORFS) $(or $(FLOW_STAGE),finish)

# doc/img/layout.png: the routed layout of the last `make flow`, drawn by flow/layout_image.py.
layout-image:
	$(PYTHON_EXE) flow/layout_image.py $(FLOW_WORK)/results/asap7/tx_top/base/6_final.gds doc/img/layout.png 600

# COMMON MODE AGAINST VCMREF
# The driver bench at 0.7 V with vcm_divider retapped for each vcmref (DONBRIDGE_VCMREF_MV), at tt
# and at ss with its own temperature and passives. signoff sim exits 1 while a row is missed, which
# the low vcmrefs do by design, so the figures are read whatever its verdict. A run is made again
# when a netlist or the driver bench changes, so cm-plot reuses the runs of cm-study.
CM_CORNERS := tt ss
CM_VCMREFS := 200 250 300 350 400
CM_RUNS := $(foreach corner,$(CM_CORNERS),$(foreach vcmref,$(CM_VCMREFS),build/cm_study/$(corner)_$(vcmref).txt))

cm-study: setup $(CM_RUNS)
	$(PYTHON) -m donbridge.cm_study $(CM_RUNS:%.txt=%) > build/cm_study/summary.md
	@cat build/cm_study/summary.md

cm-plot: setup $(CM_RUNS)
	$(PYTHON) -m donbridge.cm_study --plot doc/img/common_mode.png $(CM_RUNS:%.txt=%)

build/cm_study/%.txt: $(NETLISTS) donbridge/driver_bench.py
	@mkdir -p build/cm_study
	-DONBRIDGE_VCMREF_MV=$(word 2,$(subst _, ,$*)) PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim signoff/tx.toml driver \
	  --corner $(word 1,$(subst _, ,$*)) --at vdd=0.7 --at vddb_split=0 --at wire_scale=1 -j 1 \
	  --out build/cm_study/$* > $@ 2>&1
