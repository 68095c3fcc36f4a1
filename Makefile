PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_RUN := build/signoff/olive_loop.sim.dc_pos/spec/dc_pos/tt
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# every model build compiles the verilator runtime and the model's harness alike, and a build of parameters seen
# before compiles nothing new; ccache keeps the objects under build, for the tests and the benches alike
export OBJCACHE := ccache
export CCACHE_DIR := $(CURDIR)/build/ccache
# drawn cells, and those among them whose extraction splits devices into fingers
DRAWN := ota1 ota2 caps1 caps2 sw1 sw2 bias cmp
JOINED := ota1 ota2 bias cmp

.PHONY: setup loop demo cost count test check lock clean layout plots crossings extracted startup \
	sinc3 sinc3-bench sinc3-reset sinc3-flow power model-runs model-recovery model-dc09 model-levels datasheet

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

loop: setup
	$(PYTHON) design/loop.py

demo: setup
	signoff sim signoff/olive_loop.toml dc_pos --corner tt
	$(PYTHON) -m olive.demo $(DEMO_RUN) doc/dc_pos_tt.png 0.15

# cost of one modulator clock at tt from a 35-clock run: time points and newton iterations summed over every
# ngspice process of olive/transient.py, the mosfets of the netlist that the run simulated and their product,
# the device evaluations, beside the cpu seconds of the whole command with model loading. The run starts at
# power-up with uic, so it solves no operating point.
COST_RUN := build/signoff/olive_loop.sim.clock_cost/spec/clock_cost/tt

cost: setup
	mkdir -p build
	/usr/bin/time -o build/clock_cost.time -f "%U %S" signoff sim signoff/olive_loop.toml clock_cost --corner tt > build/clock_cost.log
	$(PYTHON) -m olive.cost $(COST_RUN) build/clock_cost.time

count:
	$(PYTHON) -m olive.netlist modulator cells/*.sp

# one pytest worker a core, since the model's tests each build it in verilator and would otherwise leave
# the other cores idle ahead of the sign-off runs
test: setup
	$(PYTHON) -m pytest -n auto -rxX tests

# the drawn cells from their scripts, and their pictures for the docs
layout:
	mkdir -p build
	for cell in $(DRAWN); do \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/$$cell.magic.log 2>&1 \
			&& test -f layout/$$cell.mag || exit 1; \
	done

plots: setup
	for cell in $(DRAWN); do $(PYTHON) layout/plot.py $$cell || exit 1; done

# magic's netlists of the drawn cells with each device's fingers joined, which the models configuration simulates
extracted:
	mkdir -p build/extracted
	for cell in $(JOINED); do \
		signoff extract signoff/$$cell.toml $$cell \
			&& $(PYTHON) -m olive.fingers build/extracted/$$cell.spice build/extracted/$${cell}_fingers.spice || exit 1; \
	done

# the analog configurations run one after the other on one worker, beside the models configuration, and their
# logs are printed when the models run ends. signoff starts the runs in the order of the locked rows, so the
# models configuration takes a worker more than the machine has cores: on 8 cores nine, which lets the 483-clock
# transfer run start with the eight dc runs; the analog configurations end within minutes, after which eight
# simulations share the 8 cores. On 2 cores three workers keep each run near the speed of a core of its own, so
# that no run nears its time-out
MODELS_CONFIG := signoff/olive_loop.toml
ANALOG_CONFIGS := $(filter-out $(MODELS_CONFIG),$(CONFIGS))
CHECK_JOBS := $(shell echo $$(( $$(nproc) + 1 )))
ANALOG_JOBS := 1

check: test extracted
	@mkdir -p build/check
	@( status=0; for config in $(ANALOG_CONFIGS); do \
		echo "signoff run -j $(ANALOG_JOBS) $$config"; signoff run -j $(ANALOG_JOBS) $$config || status=1; \
	done; exit $$status ) > build/check/analog.log 2>&1 & analog=$$!; \
	echo "signoff run -j $(CHECK_JOBS) $(MODELS_CONFIG), with $(ANALOG_CONFIGS) beside it in build/check/analog.log"; \
	signoff run -j $(CHECK_JOBS) $(MODELS_CONFIG); models=$$?; \
	wait $$analog; analog=$$?; \
	cat build/check/analog.log; \
	[ $$models -eq 0 ] || echo "check: $(MODELS_CONFIG) failed"; \
	[ $$analog -eq 0 ] || echo "check: an analog configuration failed"; \
	[ $$models -eq 0 ] && [ $$analog -eq 0 ]

# copy of the locked limits, committed; run by hand when the lock changes
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# block benches at the crossings of the supply and temperature ranges, and one modulator run, outside CI
# the modulator run goes in the background, so that two simulations run at a time
CROSSINGS_CONFIG := tests/cases/crossings.toml
CROSSINGS := ss_cold_hv,ff_hot_lv,ff_cold_hv,sf_cold,fs_cold,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := switches clkgen_timing ota1_loop ota2_loop ota1_step noise
CROSSING_MODULATOR := dc_pos
CROSSING_MODULATOR_CORNER := ff_hot_lv

crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	signoff sim $(CROSSINGS_CONFIG) $(CROSSING_MODULATOR) --corner $(CROSSING_MODULATOR_CORNER) -j 1 \
		--out build/crossings/$(CROSSING_MODULATOR) > build/crossings/$(CROSSING_MODULATOR).log 2>&1 & \
	for bench in $(CROSSING_BENCHES); do \
		echo "signoff sim $$bench --corner $(CROSSINGS)"; \
		signoff sim $(CROSSINGS_CONFIG) $$bench --corner $(CROSSINGS) -j 1 --out build/crossings/$$bench \
			> build/crossings/$$bench.log 2>&1; \
	done; \
	wait
	$(PYTHON) -m olive.crossings $(CROSSINGS_CONFIG) build/crossings doc/crossings.md --corners $(CROSSINGS) \
		--benches $(CROSSING_BENCHES) --modulator $(CROSSING_MODULATOR)=$(CROSSING_MODULATOR_CORNER)

# start-up of the modulator with en at several phases of clk, outside CI, and doc/startup.md from its log
STARTUP_CONFIG := tests/cases/startup.toml
STARTUP_CORNERS := ss_cold,ff_hot
STARTUP_PHASES := 0.05,0.3,0.55,0.8,0.998
STARTUP_JOBS := 2

startup:
	rm -rf build/startup
	mkdir -p build/startup
	signoff sim $(STARTUP_CONFIG) startup --corner $(STARTUP_CORNERS) --at enable_phase=$(STARTUP_PHASES) \
		-j $(STARTUP_JOBS) --out build/startup/runs > build/startup/startup.log 2>&1; \
	$(PYTHON) -m olive.startup_report build/startup/startup.log doc/startup.md --config $(STARTUP_CONFIG)

# sinc3 decimator: the verilator bench, the icarus reset test and the stock openroad flow
SINC3_RESET_DIR = $(or $(SIGNOFF_DIR),build/sinc3_reset)

sinc3: sinc3-bench sinc3-reset sinc3-flow

sinc3-bench: setup
	$(PYTHON) -m olive.sinc3_bench

sinc3-reset:
	mkdir -p $(SINC3_RESET_DIR)
	iverilog -g2012 -Wall -o $(SINC3_RESET_DIR)/sinc3_reset rtl/sinc3.sv benches/sinc3_reset_tb.sv
	vvp -n $(SINC3_RESET_DIR)/sinc3_reset

sinc3-flow: setup
	$(PYTHON) -m olive.sinc3_flow

# decimator power at tt, outside CI, after make sinc3-flow and a model_tone run at tt: the routed netlist
# run on the model's -6 dBFS bitstream in Icarus, and the flow's power report from that activity at 256 kHz
POWER_FLOW ?= build/sinc3_flow/flow/results/ihp-sg13g2/sinc3/base
POWER_BITS ?= build/signoff/olive_loop.sim.model_tone/spec/model_tone/tt/model_tone/bits.txt
power: setup
	$(PYTHON) -m olive.sinc3_power $(POWER_FLOW) $(POWER_BITS) build/sinc3_power

# model and modulator runs outside CI, and doc/model_runs.md from their logs
# the recovery run goes in the background, so that two simulations run at a time; each run's data for the
# datasheet's plots stays in its folder under build/model_runs
MODEL_RUNS_CONFIG := tests/cases/model_runs.toml
MODEL_RUNS := build/model_runs

model-recovery:
	mkdir -p $(MODEL_RUNS)
	signoff sim $(MODEL_RUNS_CONFIG) model_recovery --corner tt -j 1 --out $(MODEL_RUNS)/model_recovery \
		> $(MODEL_RUNS)/model_recovery.log 2>&1

model-dc09:
	mkdir -p $(MODEL_RUNS)
	signoff sim $(MODEL_RUNS_CONFIG) model_dc09 --corner ss_cold -j 1 --out $(MODEL_RUNS)/model_dc09 \
		> $(MODEL_RUNS)/model_dc09.log 2>&1

model-levels:
	mkdir -p $(MODEL_RUNS)
	signoff sim $(MODEL_RUNS_CONFIG) model_levels --corner tt -j 1 --out $(MODEL_RUNS)/model_levels \
		> $(MODEL_RUNS)/model_levels.log 2>&1

model-runs: setup
	rm -rf $(MODEL_RUNS)
	$(MAKE) model-recovery & recovery=$$!; \
	$(MAKE) model-dc09; dc09=$$?; \
	$(MAKE) model-levels; levels=$$?; \
	wait $$recovery; recovery=$$?; \
	$(PYTHON) -m olive.model_runs report $(MODEL_RUNS) doc/model_runs.md --config $(MODEL_RUNS_CONFIG) \
		&& [ $$recovery -eq 0 ] && [ $$dc09 -eq 0 ] && [ $$levels -eq 0 ]

# the datasheet's plots: the model at the four corners, both ota loops, and the runs of make model-runs
DATASHEET_RUNS := build/datasheet

datasheet: setup
	mkdir -p $(DATASHEET_RUNS)
	signoff sim signoff/olive_loop.toml model_tone --corner tt,ss_cold,ss_hot,ff_hot -j 2 \
		--out $(DATASHEET_RUNS)/model_tone > $(DATASHEET_RUNS)/model_tone.log 2>&1
	for bench in ota1_loop ota2_loop; do \
		signoff sim signoff/olive_loop.toml $$bench --corner tt,ss_cold,ss_hot,ff_hot -j 2 \
			--out $(DATASHEET_RUNS)/$$bench > $(DATASHEET_RUNS)/$$bench.log 2>&1 || exit 1; \
	done
	$(PYTHON) -m olive.datasheet_plots $(DATASHEET_RUNS) $(MODEL_RUNS) doc

clean:
	rm -rf build
