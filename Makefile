PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_RUN := build/signoff/olive_loop.sim.dc_pos/spec/dc_pos/tt
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: setup loop demo cost count test check lock clean layout plots

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

loop: setup
	$(PYTHON) design/loop.py

demo: setup
	signoff sim signoff/olive_loop.toml dc_pos --corner tt
	$(PYTHON) -m olive.demo $(DEMO_RUN) doc/dc_pos_tt.png 0.15

# cpu of a 35-clock modulator run at tt, model loading and operating point included
cost:
	mkdir -p build
	/usr/bin/time -o build/clock_cost.time -f "%U %S" signoff sim signoff/olive_loop.toml clock_cost --corner tt > build/clock_cost.log
	awk '{ printf "cpu per clock = %.2f s\n", ($$1 + $$2) / 35 }' build/clock_cost.time

# each layout/CELL.tcl draws layout/CELL.mag; magic exits 0 after a script error, so the .mag must appear anew
layout:
	@for script in layout/*.tcl; do \
		echo "magic $$script"; rm -f $${script%.tcl}.mag; \
		magic -dnull -noconsole -rcfile $(MAGICRC) $$script < /dev/null > /dev/null || exit 1; \
		test -f $${script%.tcl}.mag || { echo "$$script wrote no .mag"; exit 1; }; \
	done

plots:
	$(PYTHON) layout/plot.py caps1
	$(PYTHON) layout/plot.py ota1

count:
	$(PYTHON) -m olive.netlist modulator cells/*.sp

test: setup
	$(PYTHON) -m pytest -rxX tests

check: test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# copy of the locked limits, committed; run by hand when the lock changes
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
