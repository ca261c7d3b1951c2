CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
RES ?= $(SIM_PASSIVES_$(CORNER))
CAP ?= $(SIM_PASSIVES_$(CORNER))
BENCH ?=
JOBS ?= 3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff gds layout pex crossings ctrl flow model-check sweeps bias-sweep drift-record plots datasheet check-datasheet clean

comma := ,

# SCHEMATIC BENCHES AT ONE POINT
SIM_PASSIVES_tt := nom
SIM_PASSIVES_ss := high
SIM_PASSIVES_ff := low

# Corners of the configuration by process, RES and CAP
SIM_CORNER_tt_nom_nom := tt
SIM_CORNER_ss_high_high := slow_cold
SIM_CORNER_ff_low_low := fast_hot
SIM_CORNER_ff_high_high := fast_hot_low_supply

SIM_CORNER = $(SIM_CORNER_$(CORNER)_$(RES)_$(CAP))
SIM_BENCHES = $(shell awk '/^\[/ { bench = $$0 == "[[bench]]" } bench && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' signoff/megcharge.toml)
SIM_WITHIN = $(shell awk 'BEGIN { x = ARGV[1]; if (x ~ /^-?[0-9]*[.]?[0-9]+$$/ && x >= $(2) && x <= $(3)) print "ok" }' '$(subst ','\'',$(1))')

# Hand-written netlists, as drawn blocks are judged by make pex. The mismatch rows are left out, and
# the run gets its own folder to avoid emptying build/signoff, where the sign-off reports are. The
# point is checked as the makefile is read, so that a refused point builds nothing.
ifneq ($(filter sim,$(MAKECMDGOALS)),)
$(if $(SIM_PASSIVES_$(CORNER)),,$(error CORNER=$(CORNER) is not a process of the configuration (tt, ss or ff)))
$(if $(SIM_CORNER),,$(error the configuration has no corner of process $(CORNER) with RES=$(RES) and CAP=$(CAP)))
$(if $(SIM_BENCHES),,$(error signoff/megcharge.toml names no bench))
$(if $(filter-out $(SIM_BENCHES),$(BENCH)),$(error BENCH names $(filter-out $(SIM_BENCHES),$(BENCH)), not a bench of the configuration ($(SIM_BENCHES))))
$(if $(call SIM_WITHIN,$(VDD),1.62,1.98),,$(error VDD=$(VDD) is not a number from 1.62 to 1.98))
$(if $(call SIM_WITHIN,$(TEMP),-40,85),,$(error TEMP=$(TEMP) is not a number from -40 to 85))
endif

sim: ctrl
	signoff sim signoff/megcharge.toml $(or $(BENCH),$(SIM_BENCHES)) --corner $(SIM_CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --schematic --samples 0 -j $(JOBS) --out build/sim/$(SIM_CORNER)_$(VDD)v_$(TEMP)c

# CONTROL BLOCK FOR THE STARTUP BENCH
# vlnggen exits 0 even when Verilator fails, so the old library is removed first and the new
# one is checked for. Lint warnings are left to the logic's own benches and flow.
ctrl:
	rm -rf build/ctrl
	mkdir -p build/ctrl
	cd build/ctrl && ngspice vlnggen -- -Wno-fatal ../../benches/megcharge_ctrl_cosim.v ../../rtl/megcharge_ctrl.sv
	test -f build/ctrl/megcharge_ctrl_cosim.so

# OWN TESTS, THEN SIGN-OFF OF EVERY CONFIGURATION
test: unit signoff
	$(MAKE) check-datasheet

unit:
	tclsh tests/run.tcl

signoff: gds ctrl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# DRAWN CORE, THEN ITS SIGN-OFF
gds:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/megcharge_core.tcl < /dev/null

layout: gds
	$${PYTHON_EXE:-python3} layout/megcharge_core_png.py build/layout/megcharge_core.gds doc/megcharge_core.png
	signoff run signoff/megcharge_core.toml

# WHOLE CHANNEL ON THE EXTRACTED CORE
pex: gds ctrl
	signoff run signoff/megcharge.toml

# SHORTEST BENCH OF EACH BLOCK AT THE CROSSINGS OF THE RANGES
CROSSINGS = $(shell awk '$$1 == "name" && $$3 !~ /crossings/ { gsub(/"/, "", $$3); print $$3 }' benches/crossings.toml)

crossings: gds ctrl
	signoff sim benches/crossings.toml ac loop servo tone startup headroom --corner $(subst $(eval) ,$(comma),$(CROSSINGS)) --samples 0 -j $(JOBS) --out build/crossings

# CONTROL BLOCK THROUGH THE STOCK FLOW
flow:
	tclsh flow/run.tcl build/flow

# MODEL AGAINST THE TRANSISTORS AT EVERY CORNER, CORE EXTRACTED
MODEL_CORNERS = tt,slow_cold,fast_hot,fast_hot_low_supply

model-check: gds
	signoff sim signoff/megcharge.toml model --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out build/model-check

# THD AGAINST AMPLITUDE AND LONG SPECTRA FROM THE MODEL
# The model's parameters are those that the channel sign-off fitted at each corner (make pex), so
# the model bench does not run a second time. The tone bench runs at slow_cold at three amplitudes
# to check the fitted curvature. tone_hz is given so that the rows at their own tone frequency
# (thd_100hz) do not run the bench again at each amplitude. Its exit status is ignored, because the
# thd row's limit belongs to 0.3 V and 0.45 V misses it; sweeps.tcl fails unless every amplitude has
# its figures. The rows at half and twice each leakage on inn would run the bench again at each of
# their points, so the sweep pins every leakage to its value and those points fold into the nominal one.
NOMINAL_LEAKAGE = --at leak_well=1 --at leak_servo=1 --at leak_sink=1
MODEL_RUNS = build/signoff/megcharge/spec/model
MODEL_RUNS_FOUND = @test -d $(MODEL_RUNS) || { echo "sweeps: no model runs in $(MODEL_RUNS) (make pex makes them)" >&2; exit 1; }
TONE_SWEEP = signoff sim signoff/megcharge.toml tone --corner slow_cold --at out_peak=0.1,0.3,0.45 --at tone_hz=1k $(NOMINAL_LEAKAGE) --samples 0 -j $(JOBS) --out build/sweeps/transistors
SWEEPS = tclsh tools/sweeps.tcl $(MODEL_RUNS) build/sweeps/transistors slow_cold build/sweeps

sweeps: gds
	$(MODEL_RUNS_FOUND)
	-$(TONE_SWEEP)
	$(SWEEPS) doc/sweeps.md

# LOWER EDGE AGAINST THE BIAS CURRENT
# The replica current is ibias over 11000, so the lower edge follows the bias input
BIAS_SWEEP = signoff sim signoff/megcharge.toml ac --corner fast_hot --at temp=70 --at ibias=90n,100n,110n --samples 0 -j $(JOBS) --out build/bias-sweep

bias-sweep: gds
	$(BIAS_SWEEP)

# LEVEL UNDER A TONE TO THE END OF ITS MOVE
# At 1 kHz and the hot corners the servo's slow return leaves the level still moving at the end of
# the drift bench's 3 s record, where the row counts the farther of the last cycle mean and the
# level fitted to the record's last third. This runs the drift bench there with a 10 s record.
DRIFT_RECORD = signoff sim signoff/megcharge.toml drift --corner fast_hot,fast_hot_low_supply --at record_s=10 $(NOMINAL_LEAKAGE) --samples 0 -j $(JOBS) --out build/drift-record

drift-record: gds
	$(DRIFT_RECORD)

# DATASHEET PLOTS
# Gain and noise from the model bench's transistor runs in the channel sign-off, THD from the sweeps.
# make datasheet draws them too.
plots:
	tclsh tools/plots.tcl $(MODEL_RUNS) build/sweeps doc/plots

# DATASHEET FROM THE LAST RUNS
# Reads the two sign-off runs, the bias sweep and the sweeps as they are, and runs none of them
datasheet:
	tclsh tools/datasheet.tcl signoff build tools/datasheet_template.md doc/datasheet.md

# DATASHEET FROM THIS TREE'S OWN RUNS
# make test ends here, after the sign-off, so that a figure the template asks for and the runs do
# not hold fails CI. Everything goes to build/, and doc/ is left alone.
check-datasheet:
	$(MODEL_RUNS_FOUND)
	$(BIAS_SWEEP)
	-$(TONE_SWEEP)
	$(SWEEPS) build/sweeps.md
	tclsh tools/datasheet.tcl signoff build tools/datasheet_template.md build/datasheet.md

clean:
	rm -rf build
