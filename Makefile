PDK_ROOT ?= /opt/pdk
BUILD ?= build
PYTHON ?= python3
PYTHON_EXE ?= python3

# ---- PYTHON PACKAGES ----

.PHONY: packages

# Both README commands start here, so that they run on a fresh machine with an empty HOME.
packages:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# ---- SEGMENT AND MODE CONTROLLER ----

CTRL_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_MODELS = $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

ROUTED = build/flow/results/sky130hd/golds_ctrl/base
FLOW_SOURCES = rtl/golds_cgate.sv rtl/golds_ctrl.sv flow/run_flow.sh $(wildcard flow/orfs/*)
CTRL_NETLIST ?= $(BUILD)/golds_ctrl.sp

.PHONY: ctrl ctrl-routed rtl-test ctrl-spice

# The converter benches that carry the controller as transistors, the decisions bench and the
# model bench read the routed netlist; the Yosys netlist serves ctrl-spice alone. The routed
# one is written outside build/flow, because the flow bench of signoff clears that folder while
# the other benches run.
ctrl: $(BUILD)/golds_ctrl.sp

ctrl-routed: $(BUILD)/golds_ctrl_routed.sp

rtl-test:
	$(PYTHON) -m pytest -q tests/test_ctrl.py

$(ROUTED)/6_final.spef: $(FLOW_SOURCES)
	PDK_ROOT=$(PDK_ROOT) flow/run_flow.sh || { rm -f $@; exit 1; }

$(BUILD)/golds_ctrl_routed.sp: $(ROUTED)/6_final.spef flow/write_routed.py flow/write_spice.py $(CTRL_CELLS)
	$(PYTHON) flow/write_routed.py $(ROUTED)/6_final.def $< $(CTRL_CELLS) $@ \
	  --inputs $(BUILD)/golds_ctrl_inputs.sp

# Yosys netlist on the tt library, without placement
$(BUILD)/golds_ctrl.json: rtl/golds_cgate.sv rtl/golds_ctrl.sv flow/golds_ctrl.tcl $(CTRL_LIBERTY)
	mkdir -p $(BUILD)
	TMPDIR=/tmp BUILD=$(BUILD) PDK_ROOT=$(PDK_ROOT) yosys -q -l $(BUILD)/golds_ctrl.yosys.log -c flow/golds_ctrl.tcl
	cat $(BUILD)/golds_ctrl.stat

$(BUILD)/golds_ctrl.sp: $(BUILD)/golds_ctrl.json flow/write_spice.py $(CTRL_CELLS)
	$(PYTHON) flow/write_spice.py $< $(CTRL_CELLS) $@

# Transistor-level run of one controller netlist alone (the Yosys one unless CTRL_NETLIST
# names another, as in CTRL_NETLIST=build/golds_ctrl_routed.sp); prints the codes it reads and the CPU seconds per simulated microsecond.
ctrl-spice: $(CTRL_NETLIST)
	echo ".lib $(CTRL_MODELS) tt" > $(BUILD)/ctrl_models.spice
	echo ".include $(abspath $(CTRL_NETLIST))" > $(BUILD)/ctrl_netlist.spice
	echo "set num_threads=1" > $(BUILD)/.spiceinit
	cd $(BUILD) && ngspice -b $(CURDIR)/tests/rtl/golds_ctrl_netlist.sp > ctrl_spice.log 2>&1
	grep -E "^ctrl_|^sim_us|^Transient analysis time" $(BUILD)/ctrl_spice.log
	awk '/^sim_us =/ {us = $$3} /^Transient analysis time/ {s = $$NF} \
	     /^ctrl_failures =/ {f = $$3} \
	     END {if (us == "" || s == "" || f == "") exit 1; \
	          printf "cpu_s_per_us = %.2f\n", s / us; exit (f != 0)}' $(BUILD)/ctrl_spice.log

# ---- CO-SIMULATION IMAGE AND TESTS ----

.PHONY: cosim test

cosim: $(BUILD)/golds_ctrl.vvp

$(BUILD)/golds_ctrl.vvp: benches/golds_ctrl_cosim.sv rtl/golds_cgate.sv rtl/golds_ctrl.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

# The block configuration runs beside the whole converter, whose last runs leave cores idle.
test: packages ctrl ctrl-routed cosim stage
	$(PYTHON) -m pytest -q
	signoff run signoff/golds_stage.toml
	signoff run signoff/golds.toml > $(BUILD)/golds_signoff.log 2>&1 & golds=$$!; \
	signoff run signoff/blocks.toml; blocks=$$?; \
	wait $$golds; status=$$?; cat $(BUILD)/golds_signoff.log; \
	test $$blocks -eq 0 && test $$status -eq 0

# ---- SWITCH STAGE LAYOUT ----

.PHONY: stage stage-png

# klayout.db only: the kit's PCell library does not load in this Python.
stage: $(BUILD)/golds_stage.gds

$(BUILD)/golds_stage.gds: layout/golds_stage.py cells/golds_stage.sp
	mkdir -p $(BUILD)
	$(PYTHON_EXE) layout/golds_stage.py $@

stage-png: $(BUILD)/golds_stage.gds layout/golds_stage_png.py
	$(PYTHON_EXE) layout/golds_stage_png.py $< doc/golds_stage.png

# ---- ICARUS LOGIC BENCHES ----

.PHONY: logic

LOGIC_PLANT = tests/cases/golds_plant_tt.args

# Command bench of signoff: the reset test prints reset_unknowns and the bench around
# the model prints failures. Either run ending without its closing lines fails the target.
logic: rtl/golds_cgate.sv rtl/golds_ctrl.sv tests/rtl/golds_ctrl_tb.sv model/golds_model.sv \
       tests/rtl/golds_ctrl_model_tb.sv $(LOGIC_PLANT)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $(BUILD)/golds_ctrl_tb.vvp rtl/golds_cgate.sv rtl/golds_ctrl.sv tests/rtl/golds_ctrl_tb.sv
	vvp -n $(BUILD)/golds_ctrl_tb.vvp > $(BUILD)/golds_ctrl_tb.log 2>&1 || true
	grep -E "^FAIL|^FATAL|^[0-9]+ passed, [0-9]+ failed$$" $(BUILD)/golds_ctrl_tb.log || true
	grep -Eq "^[0-9]+ passed, [0-9]+ failed$$" $(BUILD)/golds_ctrl_tb.log
	grep -E "^reset_unknowns = [0-9]+$$" $(BUILD)/golds_ctrl_tb.log
	iverilog -g2012 -o $(BUILD)/golds_ctrl_model_tb.vvp rtl/golds_cgate.sv rtl/golds_ctrl.sv \
	  model/golds_model.sv tests/rtl/golds_ctrl_model_tb.sv
	vvp -n $(BUILD)/golds_ctrl_model_tb.vvp $$(grep -v "^#" $(LOGIC_PLANT)) > $(BUILD)/golds_ctrl_model_tb.log 2>&1 || true
	grep -E "^FAIL|^FATAL|^[0-9]+ passed, [0-9]+ failed$$" $(BUILD)/golds_ctrl_model_tb.log || true
	grep -E "^failures = [0-9]+$$" $(BUILD)/golds_ctrl_model_tb.log

# ---- REAL-NUMBER MODEL ----

.PHONY: model-sim

# The sweep takes every model parameter as a plusarg, as in
# vvp -n build/model/golds_sweep.vvp $$(grep -v '^#' tests/cases/golds_plant_tt.args)
model-sim: $(BUILD)/model/golds_sweep.vvp

$(BUILD)/model/golds_sweep.vvp: model/golds_model.sv model/golds_sweep.sv rtl/golds_cgate.sv rtl/golds_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Band-edge search on the plant that the model bench fitted at each corner of a signoff run,
# written to doc/band_edges.md (about 4 minutes): make model-edges RUN='...'
.PHONY: model-edges
MODEL_RUN = $(BUILD)/signoff/golds/spec/model

model-edges: $(BUILD)/model/golds_edges.vvp
	test -n "$(RUN)" || { echo "name the run: make model-edges RUN='...'" >&2; exit 1; }
	$(PYTHON) -m golds.edges $(MODEL_RUN) doc/band_edges.md "$(RUN)"

$(BUILD)/model/golds_edges.vvp: rtl/golds_cgate.sv rtl/golds_ctrl.sv model/golds_model.sv model/golds_edges.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ---- BLOCK BENCHES ----

# One block bench at one corner, as in make block-upls-slow. The mc target runs the block's
# mismatch row at tt. A new block needs its [[bench]] and rows in signoff/blocks.toml and its
# name in BLOCKS. The decisions bench loads the shifters with the routed controller's input
# cells, which make ctrl-routed writes.
BLOCKS = upls dnls decisions drivers phase start start_power
SAMPLES ?= 30
BLOCK_SIM = signoff sim signoff/blocks.toml

.PHONY: blocks crossings

block-decisions-tt block-decisions-slow block-decisions-fast: ctrl-routed

block-%-tt:
	$(BLOCK_SIM) $* --corner tt --samples 0

block-%-slow:
	$(BLOCK_SIM) $* --corner slow --samples 0

block-%-fast:
	$(BLOCK_SIM) $* --corner fast --samples 0

block-%-mc:
	$(BLOCK_SIM) $* --corner tt --samples $(SAMPLES) -j 2

blocks: ctrl-routed
	$(BLOCK_SIM) $(BLOCKS) --corner tt,slow,fast --samples 0 -j 2

# Every block once at the crossings, outside CI. The ss crossing is at 3.6 V and -20 C with low
# resistors and capacitors, the ff one at 3.0 V and 85 C with high ones. The trip bench covers
# golds_cmp and golds_vdiv.
crossings: ctrl-routed
	$(BLOCK_SIM) $(BLOCKS) trip bias --corner cross_ss,cross_ff --samples 0 -j 2

# ---- PACKET TABLE ----

.PHONY: packets

# Charge and net output rise per fire for each code at tt, written to doc/packets.md by hand.
packets:
	$(BLOCK_SIM) packets --corner tt --samples 0
	cat $(BUILD)/signoff/blocks.sim.packets/spec/packets/tt/post.log

# ---- RECORDS OUTSIDE CI ----

.PHONY: staircase segmentation

# The 50 us load staircase at tt with the controller's transistor netlist; about two hours.
# Its table is recorded in doc/staircase.md with the commit that made it.
staircase: ctrl-routed cosim stage
	signoff sim signoff/golds.toml staircase --corner tt
	cat $(BUILD)/signoff/golds.sim.staircase/spec/staircase/tt/post.log

# Segmented against all six held on at 0.3, 0.75 and 1.8 mA at tt; six runs of about ten minutes.
SEGMENTATION_RUNS = $(BUILD)/signoff/golds.sim.segmentation/spec/segmentation

segmentation: ctrl-routed cosim stage
	signoff sim signoff/golds.toml segmentation --corner tt --at iload=3e-4,7.5e-4,1.8e-3 \
	  --at allon=0,1 -j 3
	for run in $(SEGMENTATION_RUNS)/*/; do echo "$$run"; cat "$$run/post.log"; done

# The step bench at tt, ss and ff against VIN 3.0 and 3.6 V and -20 and 85 C, steps to 0.8 mA at
# tt and 1 mA at fast, which PSM nearly carries, and the step at ss, 3.0 V, -20 C and at ff,
# 3.6 V, -20 C on copies whose golds_vdiv puts the low trip at either end of its mismatch spread
# (tests/cases/low_trip_*.patch); about 40 minutes on eight cores. At 3.0 V and 85 C PSM begins
# after 4.5 us, so the step there comes at 8 us. The figures are recorded in
# doc/step_crossings.md with the commit that made them.
STEP_CROSSINGS = $(BUILD)/step_crossings
STEP_COPY = cells benches golds signoff

.PHONY: step-crossings

step-crossings: ctrl-routed cosim stage
	rm -rf $(STEP_CROSSINGS)
	mkdir -p $(STEP_CROSSINGS)
	for trip in shallow deep; do \
	  mkdir -p $(STEP_CROSSINGS)/$$trip/build && cp -r $(STEP_COPY) $(STEP_CROSSINGS)/$$trip/ && \
	  cp $(BUILD)/golds_stage.gds $(BUILD)/golds_ctrl_routed.sp $(BUILD)/golds_ctrl.vvp \
	    $(STEP_CROSSINGS)/$$trip/build/ && \
	  patch -s -d $(STEP_CROSSINGS)/$$trip -p1 < tests/cases/low_trip_$$trip.patch || exit 1; \
	done
	{ signoff sim signoff/golds.toml step --corner tt,slow,fast --at vdd=3.0,3.6 --at temp=-20 \
	    -j 3 --out $(STEP_CROSSINGS)/cold > $(STEP_CROSSINGS)/cold.log 2>&1 & \
	  signoff sim signoff/golds.toml step --corner tt,slow,fast --at vdd=3.6 --at temp=85 \
	    -j 3 --out $(STEP_CROSSINGS)/hot > $(STEP_CROSSINGS)/hot.log 2>&1 & \
	  signoff sim signoff/golds.toml step --corner tt,slow,fast --at vdd=3.0 --at temp=85 \
	    --at t_step=8u --at t_stop=11.95u -j 3 --out $(STEP_CROSSINGS)/late > $(STEP_CROSSINGS)/late.log 2>&1 & \
	  signoff sim signoff/golds.toml step --corner tt --at i_step=0.8m --at vdd=3.3 --at temp=27 \
	    -j 1 --out $(STEP_CROSSINGS)/tt_0m8 > $(STEP_CROSSINGS)/tt_0m8.log 2>&1 & \
	  signoff sim signoff/golds.toml step --corner fast --at i_step=1m --at vdd=3.6 --at temp=85 \
	    -j 1 --out $(STEP_CROSSINGS)/fast_1m > $(STEP_CROSSINGS)/fast_1m.log 2>&1 & \
	  for trip in shallow deep; do \
	    (cd $(STEP_CROSSINGS)/$$trip && signoff sim signoff/golds.toml step --corner slow \
	       --at vdd=3.0 --at temp=-20 -j 1 --out build/slow > ../$${trip}_slow.log 2>&1) & \
	    (cd $(STEP_CROSSINGS)/$$trip && signoff sim signoff/golds.toml step --corner fast \
	       --at vdd=3.6 --at temp=-20 -j 1 --out build/fast > ../$${trip}_fast.log 2>&1) & \
	  done; wait; } || true
	cd $(STEP_CROSSINGS) && for log in cold hot late tt_0m8 fast_1m shallow_slow shallow_fast deep_slow deep_fast; do \
	  sed -n 's/^step /'"$$log"' /p' $$log.log; done \
	  | awk '{print; runs++; if (!/recover_us=/) lost++} \
	         END {if (runs != 18 || lost) {print runs " runs, " lost + 0 " without a figure"; exit 1}}'

# ---- DATASHEET ----

.PHONY: datasheet

# After a whole signoff run of the converter: the table of characteristics in doc/datasheet.md
# and its plots, from the run's own outputs. RUN names that run in the table.
SIGNOFF_OUT = $(BUILD)/signoff/golds

datasheet:
	test -n "$(RUN)" || { echo "name the run: make datasheet RUN='...'" >&2; exit 1; }
	$(PYTHON) -m golds.datasheet $(SIGNOFF_OUT) doc "$(RUN)"
	$(PYTHON) -m golds.plot $(SIGNOFF_OUT)/spec/proof/tt/proof.raw doc/proof_tt.png

# ---- PROOF RUN ----

.PHONY: proof

# The 19 us whole-converter run at tt, with its plot; about half an hour on a clean clone.
proof: packages ctrl-routed cosim stage
	signoff sim signoff/golds.toml proof --corner tt
	$(PYTHON) -m golds.plot $(BUILD)/signoff/golds.sim.proof/spec/proof/tt/proof.raw $(BUILD)/proof_tt.png

# ---- PLACE AND ROUTE ----

.PHONY: flow

# The stock OpenROAD flow on two cores, under build/flow; prints violations and slack.
flow:
	PDK_ROOT=$(PDK_ROOT) flow/run_flow.sh
