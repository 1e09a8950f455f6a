# ----------------------------------------------------------------------------
# Makefile  simlane-clock build, benches and sign-off
# ----------------------------------------------------------------------------

CORNER ?= tt
PYTHON ?= python3

.PHONY: all netlist check signoff ring loop pump div plots readme clean

all: netlist

# ---- netlists ------------------------------------------------------------------

netlist:
	tclsh scripts/netlist.tcl

# ---- tests and sign-off ------------------------------------------------------------

check:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/pll.toml

# ---- benches at one corner, outside signoff ----------------------------------------

ring loop pump div: netlist
	tclsh scripts/run_bench.tcl $@ $(CORNER)

# ---- transistor loop pull-in, outside CI ---------------------------------------------

.PHONY: pullin
pullin: netlist
	tclsh scripts/pullin.tcl $(RUNS)

# ---- logic bench, outside signoff ----------------------------------------------------

.PHONY: logic
logic:
	tclsh bench/logic.tcl

# ---- logic co-simulated on the behavioural loop, typical corner --------------------------

.PHONY: cosim
cosim: netlist
	tclsh scripts/run_bench.tcl cosim tt

# ---- model bench at one corner, outside signoff ---------------------------------------

.PHONY: model
model: netlist
	tclsh scripts/run_bench.tcl model $(CORNER)

# ---- phase spacing bench at one corner, outside signoff ------------------------------

.PHONY: spacing
spacing: netlist
	tclsh scripts/run_bench.tcl spacing $(CORNER)

# ---- documents -----------------------------------------------------------------

plots:
	$(PYTHON) scripts/plot_tuning.py build/run/ring_tt doc/tuning_tt.png --run "make ring CORNER=tt"
	$(PYTHON) scripts/plot_lock.py build/run/loop_tt/lock.csv doc/lock_tt.png --run "make loop CORNER=tt"
	$(PYTHON) scripts/plot_phase_noise.py build/run/model_tt/jitter doc/phase_noise_tt.png --run "make model CORNER=tt"

readme:
	$(PYTHON) scripts/results_table.py build/signoff/pll/report.json README.md

clean:
	rm -rf build
