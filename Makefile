# mast-lock build and runs
PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_MODELS := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)
CONFIG := signoff/mast-lock.toml
CORNER ?= tt
PYTHON_EXE ?= /opt/eda/bin/python3
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all deps cosim synth layout flow test signoff demod crossings crossing-runs prbs lockin model-params plots sizing clean FORCE

all: deps synth cosim layout

# Python packages of the measurements and plots
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# synthesised logic for d_cosim
# The benches run the gate netlist on the kit's cell models, so the activity that the power
# estimate reads names the netlist's own nets. Icarus warns about the cells' specify blocks,
# which it ignores, so its messages go to a log.
cosim: build/cosim/ctrl

build/cosim/ctrl: build/synth/ctrl.v bench/ctrl_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ bench/ctrl_cosim.sv build/synth/ctrl.v $(CELL_MODELS) 2> build/cosim/iverilog.log \
	  || { cat build/cosim/iverilog.log; exit 1; }

# synthesised logic
synth: build/synth/ctrl.v

build/synth/ctrl.v: $(wildcard rtl/*.sv) flow/synth.ys
	mkdir -p build/synth
	cp $(LIBERTY) build/synth/typ.lib
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log flow/synth.ys

# VCO, bias, slicer and data filter layouts from the kit's PCells, through the Python that has KLayout
layout: build/layout/vco.gds build/layout/bias.gds build/layout/slicer.gds build/layout/data_filter.gds

build/layout/deps.stamp: requirements.txt
	mkdir -p build/layout
	$(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build/layout/vco.gds: layout/vco.py layout/kit.py build/layout/deps.stamp
	$(PYTHON_EXE) layout/vco.py $@

build/layout/bias.gds: layout/bias.py layout/kit.py build/layout/deps.stamp
	$(PYTHON_EXE) layout/bias.py $@

build/layout/slicer.gds: layout/slicer.py layout/kit.py build/layout/deps.stamp
	$(PYTHON_EXE) layout/slicer.py $@

build/layout/data_filter.gds: layout/data_filter.py layout/kit.py build/layout/deps.stamp
	$(PYTHON_EXE) layout/data_filter.py $@

# logic placed and routed by the stock OpenROAD flow, outside sign-off
FLOW_GDS := build/flow/results/ihp-sg13g2/ctrl/base/6_final.gds

flow:
	python3 -m mastlock.flow --work build/flow

$(FLOW_GDS): $(wildcard rtl/*.sv) $(wildcard flow/*) mastlock/flow.py
	python3 -m mastlock.flow --work build/flow

# picture of the routed logic
doc/ctrl_layout.png: $(FLOW_GDS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# datasheet plots from a whole sign-off run and the model's parameter files
SPEC ?= build/signoff/mast-lock/spec
plots:
	python3 -m mastlock.plots tuning $(SPEC)
	python3 -m mastlock.plots loop $(SPEC)
	python3 -m mastlock.plots count $(SPEC) $(SPEC)/model_params
	python3 -m mastlock.plots demod $(SPEC)/demod/tt

# picture of the layout for the documents
doc/vco_layout.png: build/layout/vco.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

doc/bias_layout.png: build/layout/bias.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

doc/slicer_layout.png: build/layout/slicer.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

doc/data_filter_layout.png: build/layout/data_filter.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# tests and sign-off
test: all
	python3 -m pytest -q tests

signoff: all
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# one acceptance run with a plot
demod: all
	signoff sim $(CONFIG) demod --corner $(CORNER)
	python3 -m mastlock.plots demod build/signoff/mast-lock.sim.demod/spec/demod/$(CORNER)

# block benches at the crossings of the ranges, outside CI
# Drawn blocks come from their extraction. JOBS runs at once, one core each.
CROSSING_CONFIG := bench/crossings.toml
CROSSINGS := slow_cold_vmax fast_hot_vmin slow_cold_bcs fast_hot_wcs
SUPPLY_CROSSINGS := slow_cold_vmax fast_hot_vmin
BENCHES ?= demod loop vco vco_hold startup count ota filter slicer pfd limiter
JOBS ?= 2
CROSSING_RUNS := $(if $(filter demod,$(BENCHES)),$(SUPPLY_CROSSINGS:%=demod@%)) \
  $(foreach bench,$(filter-out demod,$(BENCHES)),$(CROSSINGS:%=$(bench)@%))

crossings: all
	mkdir -p build/crossings
	-$(MAKE) --no-print-directory -j$(JOBS) -k crossing-runs BENCHES="$(BENCHES)"
	python3 -m mastlock.crossings build/crossings $(CROSSING_RUNS) > build/crossings/table.md
	cat build/crossings/table.md

crossing-runs: $(CROSSING_RUNS:%=build/crossings/%.log)

# One signoff sim: bench, corner, folder, more options.
# Each run keeps its own folder, because signoff empties the folder it writes to. GNU time
# adds the CPU of the whole run, extraction and failed runs included, in FOLDER.time.
define SIGNOFF_RUN
/usr/bin/time -o $(3).time -f "user_s = %U\nsystem_s = %S\nwall_s = %e" \
  signoff sim $(CROSSING_CONFIG) $(1) --corner $(2) --samples 0 -j 1 $(4) \
  --out $(3) > $(3).log.part 2>&1; \
  status=$$?; echo "exit status $$status" >> $(3).log.part; mv $(3).log.part $(3).log; exit $$status
endef

build/crossings/%.log: FORCE
	@echo "run $*"
	@$(call SIGNOFF_RUN,$(word 1,$(subst @, ,$*)),$(word 2,$(subst @, ,$*)),build/crossings/$*)

# slicer at the loop's lock points, nominal sample, outside CI
.PHONY: slicer-lock-points lock-point-runs
LOCK_POINT_CORNERS := tt slow_cold fast_hot $(CROSSINGS)
LOCK_POINTS ?= 0.40 0.60
LOCK_POINT_RUNS := $(foreach cm,$(LOCK_POINTS),$(LOCK_POINT_CORNERS:%=slicer@%@$(cm)))

slicer-lock-points: all
	mkdir -p build/lock_points
	-$(MAKE) --no-print-directory -j$(JOBS) -k lock-point-runs LOCK_POINTS="$(LOCK_POINTS)"
	python3 -m mastlock.crossings --lock-points build/lock_points $(LOCK_POINT_RUNS) > build/lock_points/table.md
	cat build/lock_points/table.md

lock-point-runs: $(LOCK_POINT_RUNS:%=build/lock_points/%.log)

build/lock_points/%.log: FORCE
	@echo "run $*"
	@$(call SIGNOFF_RUN,slicer,$(word 2,$(subst @, ,$*)),build/lock_points/$*,--at cm=$(word 3,$(subst @, ,$*)))

FORCE:

# long records of the loop model, outside CI
# Each corner's parameters come from its own block benches, with the VCO extracted.
MODEL_CONFIG := model/records.toml
MODEL_CORNERS := tt slow_cold fast_hot
MODEL_PARAMS := $(MODEL_CORNERS:%=build/model/%/loop_model.params)
MODEL_RECORD = python3 -m mastlock.records $(1) $(foreach corner,$(MODEL_CORNERS),$(corner)=build/model/$(corner)/loop_model.params) --out doc/$(1).md

# A corner whose block benches fail leaves no file, and the records list its rows as failed.
model-params: all
	-$(MAKE) --no-print-directory -j1 -k $(MODEL_PARAMS)

build/model/%/loop_model.params: model/loop_model.sv model/record_tb.sv model/records.toml mastlock/model.py mastlock/loop.py
	signoff sim $(MODEL_CONFIG) model_params --corner $* --out build/model/$*/sim
	cp build/model/$*/sim/spec/model_params/$*/loop_model.params $@

prbs: model-params
	$(call MODEL_RECORD,prbs)

lockin: model-params
	$(call MODEL_RECORD,lockin)

# design-time sizing, run while choosing sizes and never by CI
SIZING := bias limiter pfd ota vco slicer filter
sizing: deps
	for block in $(SIZING); do python3 -m sizing.size_$$block || exit 1; done

clean:
	rm -rf build
