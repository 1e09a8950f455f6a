# ----------------------------------------------------------------------------
# Makefile  simlane-clock build, benches and sign-off
# ----------------------------------------------------------------------------

CORNER ?= tt
VENV   := build/venv
PYTHON ?= $(VENV)/bin/python

# The benches call python3 from the path, so every target that runs one puts
# the venv first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv netlist check signoff ring held ring_curve loop pump div preset ripple power_split plots readme clean

all: netlist

# ---- Python packages ---------------------------------------------------------------

# pip gets no cache, so the venv builds with an empty or unset HOME.
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ---- netlists ------------------------------------------------------------------

netlist:
	tclsh scripts/netlist.tcl

# ---- tests and sign-off ------------------------------------------------------------

check: venv
	$(PYTHON) -m pytest -q tests

signoff: netlist venv
	signoff run signoff/pll.toml

# ---- benches at one corner, outside signoff ----------------------------------------

ring held loop pump div preset: netlist venv
	tclsh scripts/run_bench.tcl $@ $(CORNER)

# The ring bench with the middle of every window, K_p and g_mB, for the plot
ring_curve: netlist venv
	RING_CURVE=1 tclsh scripts/run_bench.tcl ring $(CORNER) dir=build/run/ring_curve_$(CORNER)

# ---- supply ripple and power split at tt, outside signoff -----------------------------

# RIPPLE_STEP sets the maximum step of the ripple run, each step in a run
# folder of its own, so the step check runs beside the bench's own step.
RIPPLE_STEP ?= 2.5p

ripple: netlist venv
	RIPPLE_STEP=$(RIPPLE_STEP) tclsh scripts/run_bench.tcl ripple $(CORNER) dir=build/run/ripple_$(CORNER)_$(RIPPLE_STEP)

# The power split runs at the 5 ps step of the loop bench's short runs,
# whose power figure it splits.
power_split: netlist venv
	RIPPLE_FORM=power RIPPLE_STEP=5p tclsh scripts/run_bench.tcl ripple tt dir=build/run/power_split

# ---- bias checks at tt, ss and ff, outside signoff -----------------------------------

# BIAS_JOBS transients run side by side in each corner, at most 3. A corner
# that misses a check or cannot run is recorded, the others still run, and
# the target then fails.
BIAS_JOBS ?= 3

.PHONY: bias_checks
bias_checks: netlist venv
	@test "$(BIAS_JOBS)" -ge 1 -a "$(BIAS_JOBS)" -le 3 || { echo "BIAS_JOBS must be 1 to 3"; exit 1; }
	status=0; for corner in tt ss ff; do \
	    rm -f build/run/bias_$$corner/bias_figures.txt; \
	    RING_JOBS=$(BIAS_JOBS) tclsh scripts/run_bench.tcl bias $$corner || status=1; \
	done; \
	$(PYTHON) model/biascheck.py table tt=build/run/bias_tt/bias_figures.txt ss=build/run/bias_ss/bias_figures.txt \
	    ff=build/run/bias_ff/bias_figures.txt > build/run/bias_checks.md || exit 1; \
	cat build/run/bias_checks.md; exit $$status

# ---- transistor loop pull-in, outside CI ---------------------------------------------

.PHONY: pullin
pullin: netlist venv
	tclsh scripts/pullin.tcl $(RUNS)

# ---- logic bench, outside signoff ----------------------------------------------------

.PHONY: logic
logic: venv
	tclsh bench/logic.tcl

# ---- logic co-simulated on the reference-rate loop, outside signoff ------------------------

.PHONY: cosim
cosim: venv
	tclsh bench/cosim.tcl

# ---- OpenROAD flow of pll_ctrl, outside signoff ---------------------------------------

.PHONY: flow routed_png
flow: venv
	tclsh bench/flow.tcl

# The picture is drawn by the Python that carries the klayout module.
routed_png: venv
	FLOW_KEEP=1 tclsh bench/flow.tcl
	$(PYTHON_EXE) scripts/plot_routed.py build/flow doc/pll_ctrl_routed.png --remove \
	    --run "make routed_png at $$(git rev-parse --short HEAD)"

# ---- model bench at one corner, outside signoff ---------------------------------------

.PHONY: model
model: netlist venv
	tclsh scripts/run_bench.tcl model $(CORNER)

# ---- logic plant of one corner from the present cells -------------------------------

# The model and held benches run one after the other in build/run/plant_CORNER,
# and tests/cases/plant_cells_CORNER.json is written from them. RING_JOBS sets the
# held bench's transients at once.
.PHONY: plant
plant: netlist venv
	tclsh scripts/plant.tcl $(CORNER)

# ---- phase spacing bench at one corner, outside signoff ------------------------------

.PHONY: spacing
spacing: netlist venv
	tclsh scripts/run_bench.tcl spacing $(CORNER)

# ---- lane distribution bench at one corner, outside signoff ----------------------------

.PHONY: lanes
lanes: netlist venv
	tclsh scripts/run_bench.tcl lanes $(CORNER)

# ---- crossings and doubled wire loads, outside CI ------------------------------------

# Each run is its own target, so make -j N runs N at once. A failed run is
# recorded and tabled, and the table step then fails.
CROSSING_BENCHES ?= ring held model div pump preset
CROSSING_POINTS  ?= ss_cold ff_hot ss_rc ff_rc
WIRE_BENCHES     ?= ring held spacing model loop
WIRE_CORNERS     ?= tt ss ff
CORNER_BENCHES   ?= $(WIRE_BENCHES)

crossing_runs = $(foreach b,$(CROSSING_BENCHES),$(foreach p,$(CROSSING_POINTS),crossings/$(b)/$(p)))
wire2_runs    = $(foreach b,$(WIRE_BENCHES),$(foreach c,$(WIRE_CORNERS),wire2/$(b)/$(c)))
corner_runs   = $(foreach b,$(CORNER_BENCHES),$(foreach c,tt ss ff,corners/$(b)/$(c)))

.PHONY: crossings wire2 corners $(crossing_runs) $(wire2_runs) $(corner_runs)

# WIRE1 names the wire-1 figures, by default the runs of make corners; for a
# signoff run give WIRE1="--report build/signoff/pll/report.json --commit HASH".
WIRE1 ?= --wire1 build/corners

crossings:
	$(MAKE) -k $(crossing_runs); status=$$?; \
	$(PYTHON) scripts/crossings_table.py build/crossings --benches "$(CROSSING_BENCHES)" \
	    --points "$(CROSSING_POINTS)" --output build/crossings/table.md || exit 1; exit $$status

wire2:
	$(MAKE) -k $(wire2_runs); status=$$?; \
	$(PYTHON) scripts/wire_table.py --wire2 build/wire2 --benches "$(WIRE_BENCHES)" \
	    --corners "$(WIRE_CORNERS)" $(WIRE1) --output build/wire2/table.md || exit 1; exit $$status

corners:
	$(MAKE) -k $(corner_runs)

$(crossing_runs) $(wire2_runs) $(corner_runs): netlist venv
	tclsh scripts/offcorner.tcl $(subst /, ,$@)

# ---- documents -----------------------------------------------------------------

plots: venv
	$(MAKE) ring_curve CORNER=tt
	$(PYTHON) scripts/plot_tuning.py build/run/ring_curve_tt doc/tuning_tt.png --run "make ring_curve CORNER=tt"
	$(PYTHON) scripts/plot_lock.py build/run/loop_tt/lock.csv doc/lock_tt.png --run "make loop CORNER=tt"
	$(PYTHON) scripts/plot_phase_noise.py build/run/model_tt/jitter doc/phase_noise_tt.png --run "make model CORNER=tt"

# Both results tables, the README's and the datasheet's, from one report
readme: venv
	$(PYTHON) scripts/results_table.py build/signoff/pll/report.json README.md --datasheet doc/datasheet.rst

clean:
	rm -rf build
