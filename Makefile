PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := preamp_core bias clamp_bias disc_input disc_stage disc_hyst d2c restorer
NETLISTS := $(CELLS:%=build/cells/%.spice)

# PYTHON
# The Python packages go into a virtual environment under build/, because the system's own python3
# refuses pip installs (externally managed). Its bin folder leads PATH, so the benches' post scripts
# that signoff starts as python3 find the same packages.
VENV := build/venv
PYTHON ?= $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# The short commit of a run, with -dirty where files outside doc differ from it.
COMMIT_STAMP := { git rev-parse --short=7 HEAD; git diff --quiet HEAD -- . ':(exclude)doc' || echo dirty; } | paste -sd-

.PHONY: all venv cells model layout layout-png test signoff typical study crossings curves walk curves-png noise-budget bias-tolerance rejection supply-paths recovery count-rate offset clean FORCE

all: cells model

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

cells: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/cells/%.spice: xschem/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# MODEL
model: build/model/channel.osdi

build/model/channel.osdi: model/channel.va
	@mkdir -p build/model
	openvaf $< -o $@

# LAYOUT
# Each cell is drawn in its own folder, which starts empty because Magic reads any stale .mag there
# before the generators run.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := preamp_core bias clamp_bias disc_input disc_stage disc_hyst d2c restorer
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/devices.tcl
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl < /dev/null > magic.log 2>&1
	@grep -q "Error parsing" build/layout/$*/magic.log && { grep "Error parsing" build/layout/$*/magic.log; exit 1; } || true
	@test -s build/layout/$*/$*.gds || { echo "magic wrote no $*.gds, see build/layout/$*/magic.log"; exit 1; }
	mv build/layout/$*/$*.gds $@

CELL_PLOTS := bias clamp_bias disc_input disc_stage disc_hyst d2c restorer

layout-png: $(LAYOUTS)
	$(PYTHON_EXE) layout/plot.py build/layout/preamp_core.gds doc/preamp_core_layout.png
	$(PYTHON_EXE) layout/plot.py $(CELL_PLOTS:%=build/layout/%.gds) doc/cells_layout.png

# The symbol's test reads the cell netlists that the channel symbol includes.
test: cells venv
	$(PYTHON) -m pytest -q tests

signoff: cells model layout venv
	signoff run signoff/channel.toml

# The table reads the figures that signoff sim prints, as its values.csv holds only the judged rows.
typical: cells layout venv
	@mkdir -p build
	bash -o pipefail -c 'signoff sim signoff/channel.toml sweep --corner tt -j 2 --out build/typical | tee build/typical.log'
	@echo
	$(PYTHON) -m alpd_timing.table build/typical.log

clean:
	rm -rf build spec

study:
	mkdir -p build && cd build && ngspice -b ../benches/shaping_study.sp | grep -E '^(old|new)_'

# CROSSINGS
CROSSING_CORNERS := ss_hot_low ff_cold_high sf_hot sf_cold fs_hot fs_cold ss_cold_high_supply
CROSSING_BENCHES := zin loop sweep range disc_offset

crossings: cells layout venv
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		echo "== $$bench $$corner"; \
		signoff sim benches/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 \
			|| { status=1; echo "$$bench $$corner: run failed, see build/crossings/$$bench.$$corner.log"; }; \
		grep -E "^$$bench $$corner:|^row " build/crossings/$$bench.$$corner.log; \
	done; done; exit $$status

# CURVES
# The two edges run side by side, one core each; a failed run or a missing figure fails the target.
# signoff's own log shortens the list of figures, so the table is read from the post-processing's log.
CURVE_EDGES := 0.8n 2.1n
CURVE_TABLES := $(CURVE_EDGES:%=build/curves/curves_tt_%.csv)

curves: cells layout venv
	$(MAKE) -j2 $(CURVE_TABLES)

build/curves/curves_tt_%.csv: FORCE
	@mkdir -p build/curves
	@echo "== curves tt edge=$*"
	@git describe --always --dirty --abbrev=7 > build/curves/curves_tt_$*.commit
	@start=$$(date +%s); \
	signoff sim benches/curves.toml curves --corner tt --at edge=$* -j 1 --out build/curves/tt_$* \
		> build/curves/curves_tt_$*.log 2>&1 || { echo "curves edge=$*: run failed, see build/curves/curves_tt_$*.log"; exit 1; }; \
	echo "curves edge=$*: run took $$(( $$(date +%s) - start )) s"
	$(PYTHON) -m alpd_timing.curve_table build/curves/tt_$*/spec/curves/tt_edge_$*/post.log $@

# The walk bench at tt; its residuals feed the datasheet's walk plot.
walk: cells model layout venv
	@mkdir -p build/walk
	signoff sim signoff/channel.toml walk --corner tt -j 3 --out build/walk
	cp build/walk/spec/walk/tt/walk_residuals.csv build/walk/walk_residuals.csv
	@# The plots in doc/ are regenerated from this run, so only a change outside doc/ marks the commit dirty.
	$(COMMIT_STAMP) > build/walk/walk_residuals.commit

curves-png: venv
	$(PYTHON) doc/curves.py build/curves/curves_tt_0.8n.csv build/curves/curves_tt_2.1n.csv \
		--walk build/walk/walk_residuals.csv \
		--walk-note "make walk, tt, commit $$(cat build/walk/walk_residuals.commit); Verilog-A model fitted to the extracted core, transistor points from the extracted core"

# NOISE BUDGET
# The jitter bench at tt and ss_hot with the 2.1 ns edge, then each run's noise split by kind and the shaper model.
# The runs take the core from its schematic, because the extracted netlist renumbers the devices that the split names.
BUDGET_CORNERS := tt ss_hot

noise-budget: cells venv
	@mkdir -p build/budget
	@status=0; for corner in $(BUDGET_CORNERS); do \
		signoff sim signoff/channel.toml jitter --corner $$corner --schematic --at edge=2.1n --out build/budget/$$corner \
			> build/budget/jitter_$$corner.log 2>&1 || { status=1; echo "jitter $$corner: run failed, see build/budget/jitter_$$corner.log"; continue; }; \
		$(PYTHON) -m alpd_timing.budget 2.1e-9 build/budget/$$corner/spec/jitter/$${corner}_edge_2.1n | tee build/budget/budget_$$corner.txt || status=1; \
	done; exit $$status

# BIAS TOLERANCE
# IBIAS at 16, 20 and 24 uA where IVOUT is lowest and highest.
BIAS_CORNERS := ss_hot ff_cold

bias-tolerance: cells layout venv
	@mkdir -p build/bias
	@status=0; for corner in $(BIAS_CORNERS); do \
		signoff sim benches/bias_tolerance.toml bias_tolerance --corner $$corner --at bias_current=16u,20u,24u -j 3 \
			--out build/bias/$$corner > build/bias/$$corner.log 2>&1 || { status=1; echo "bias $$corner: run failed, see build/bias/$$corner.log"; }; \
		grep -E "^bias_tolerance $$corner" build/bias/$$corner.log; \
	done; exit $$status

# REJECTION
# The supply bench at the five corners on the extracted core, two at a time, and its plot.
REJECTION_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot

rejection: cells layout venv
	@mkdir -p build/rejection
	$(COMMIT_STAMP) > build/rejection.commit
	signoff sim signoff/channel.toml supply --corner $(REJECTION_CORNERS) -j 2 --out build/rejection | tee build/rejection.log
	$(PYTHON) doc/rejection.py build/rejection doc/rejection.png \
		--note "make rejection (signoff sim signoff/channel.toml supply --corner $(REJECTION_CORNERS)), commit $$(cat build/rejection.commit); every cell extracted (C only)"

# SUPPLY PATHS
# The supply transfer with the ripple on one path at a time, on the schematic at ss_hot and tt. The run
# fails unless the split channel with every path rippling gives the built channel's transfer.
SUPPLY_PATH_CORNERS := ss_hot tt

build/supply_paths/channel_split.spice: build/cells/preamp_core.spice spice/channel.spice alpd_timing/supply_split.py
	$(PYTHON) -m alpd_timing.supply_split build/cells/preamp_core.spice spice/channel.spice $@

supply-paths: cells venv build/supply_paths/channel_split.spice
	@status=0; for corner in $(SUPPLY_PATH_CORNERS); do \
		signoff sim benches/supply_paths.toml supply_paths --schematic --corner $$corner -j 1 \
			--out build/supply_paths/$$corner > build/supply_paths/$$corner.log 2>&1 \
			|| { status=1; echo "supply paths $$corner: run failed, see build/supply_paths/$$corner.log"; continue; }; \
		log=build/supply_paths/$$corner/spec/supply_paths/$$corner/run.log; \
		grep -E "^share_(50|200)mhz_" $$log | sed "s/^/$$corner /; s/ *= */ /"; \
		awk -v corner=$$corner '/^together_less_built_largest/ { found = 1; if ($$3 + 0 > 1e-3) bad = 1; print corner " " $$1 " " $$3 } \
			END { if (!found || bad) { print corner ": the split channel does not give the built transfer"; exit 1 } }' $$log || status=1; \
	done; exit $$status

# RECOVERY
# The recovery bench at tt and ss_hot after 342 and 450 fC, four runs side by side, and its plot.
RECOVERY_CORNERS := tt,ss_hot

recovery: cells layout venv
	@mkdir -p build/recovery
	$(COMMIT_STAMP) > build/recovery.commit
	signoff sim signoff/channel.toml recovery --corner $(RECOVERY_CORNERS) -j 4 --out build/recovery | tee build/recovery.log
	$(PYTHON) doc/recovery.py build/recovery doc/recovery.png \
		--note "make recovery (signoff sim signoff/channel.toml recovery --corner $(RECOVERY_CORNERS)), commit $$(cat build/recovery.commit); every cell extracted (C only)"

# COUNT RATE
# The count-rate bench at 30 fC and five rates from 1e7 to 2e8 per second, at tt and ss_hot, two runs
# at a time, and its plot. signoff sim exits 1 while the count-rate rows are unmet, so the plot finds a
# failed run instead: it needs every run's post log with all its figures.
COUNT_RATE_CORNERS := tt,ss_hot
COUNT_RATE_PERIODS := 100n,33.3n,16.67n,8.33n,5n

count-rate: cells layout venv
	rm -rf build/count_rate
	@mkdir -p build/count_rate
	$(COMMIT_STAMP) > build/count_rate.commit
	-signoff sim signoff/channel.toml count_rate --corner $(COUNT_RATE_CORNERS) --at period=$(COUNT_RATE_PERIODS) -j 2 \
		--out build/count_rate > build/count_rate.log 2>&1
	grep -E "^count_rate " build/count_rate.log
	$(PYTHON) doc/count_rate.py build/count_rate doc/count_rate.png --corners $(COUNT_RATE_CORNERS) --periods $(COUNT_RATE_PERIODS) \
		--note "make count-rate (signoff sim signoff/channel.toml count_rate --corner $(COUNT_RATE_CORNERS) --at period=$(COUNT_RATE_PERIODS)), commit $$(cat build/count_rate.commit); every cell extracted (C only)"

# OFFSET
# The discriminator's trip point over 100 mismatch samples (the default draw, seeds 1 to 100) at both
# slow corners, two at a time; then signoff's sigma, and the mean and the samples that trip highest
# and lowest, read from each sample's log.
OFFSET_CORNERS := ss_hot ss_cold

offset: cells
	@mkdir -p build/offset
	$(COMMIT_STAMP) > build/offset/commit
	@status=0; for corner in $(OFFSET_CORNERS); do \
		signoff sim signoff/channel.toml disc_offset --corner $$corner --samples 100 -j 2 --out build/offset/$$corner \
			> build/offset/$$corner.log 2>&1 || { status=1; echo "offset $$corner: run failed, see build/offset/$$corner.log"; continue; }; \
		grep "^row trip_point_sigma" build/offset/$$corner.log; \
		grep -H "^trip_point_mv" build/offset/$$corner/spec/disc_offset/$${corner}_sample_*/run.log \
			| sed 's/.*_sample_\([0-9]*\)\/run.log:trip_point_mv *= */\1 /' \
			| awk -v corner=$$corner '{ n++; sum += $$2; if (n == 1 || $$2 > high) { high = $$2; at_high = $$1 } \
				if (n == 1 || $$2 < low) { low = $$2; at_low = $$1 } } \
				END { if (n != 100) { print corner ": " n " of 100 samples printed a trip point"; exit 1 } \
				printf "%s: trip point mean %.3f mV, highest %.3f mV (sample %d), lowest %.3f mV (sample %d), %d samples\n", \
				corner, sum / n, high, at_high, low, at_low, n }' || status=1; \
	done; exit $$status

FORCE:
