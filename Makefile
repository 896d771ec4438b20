PYTHON ?= python3
# KLayout's Python, which holds the kit's PCells, with gdstk installed
LAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIG := signoff/varpwm.toml
CORNER ?= tt
BENCH ?= tone

.PHONY: all rtl layout layout_plot tables test signoff check bench tone count speed sweep crossed logic flow model agree curves clean

all: rtl layout

# LOGIC
rtl: build/tcount.vvp

build/tcount.vvp: rtl/tcount.sv rtl/tcount_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ -s tcount_cosim $^

logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) -m varpwm.logic

flow:
	signoff sim $(CONFIG) flow --corner tt

# LAYOUT
layout: build/gds/pwm_core.gds

build/gds/pwm_core.gds: layout/pwm_core.py
	$(LAYOUT_PYTHON) layout/pwm_core.py $@

layout_plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds/pwm_core.gds doc/pwm_core_layout.png

# LOOP MODEL
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER)

agree: rtl layout
	signoff sim $(CONFIG) agree_full --corner $(CORNER)

# DATASHEET CURVES
# THD+N from the model with the tt coefficients, efficiency from four whole-circuit runs at tt
curves: layout
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) -m varpwm.curves thd_n --coefficients build/signoff/varpwm.sim.model/spec/model/tt/coefficients.json --png doc/thd_n_tt.png
	signoff sim $(CONFIG) efficiency_curve --corner tt
	$(PYTHON) -m varpwm.curves efficiency --data build/signoff/varpwm.sim.efficiency_curve/spec/efficiency_curve/tt/efficiency_curve.json --png doc/efficiency_tt.png

# SIZING TABLES
tables:
	$(PYTHON) design/sweep_tables.py

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

# The drawn core first, then the whole design; both run even when the first fails.
signoff: rtl layout
	status=0; signoff run signoff/pwm_core.toml || status=1; signoff run $(CONFIG) || status=1; exit $$status

check: test signoff

bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# MAIN JOB
tone: rtl layout
	signoff sim $(CONFIG) tone --corner tt
	$(PYTHON) -m varpwm.plot build/signoff/varpwm.sim.tone/spec/tone/tt/tone.txt doc/tone_tt.png

# TEST COUNT TO ITS END
# -0.5, 0 and +0.5 of full scale at one corner, side by side
count: rtl layout
	signoff sim $(CONFIG) count_full --corner $(CORNER) --at dcin=-0.5,0,0.5 -j 3

# SIMULATION SPEED
speed: rtl layout
	signoff sim $(CONFIG) speed --corner tt

# ROBUSTNESS SWEEP
# Long idle runs at every corner and over the mismatch samples, and long bridge runs. A stopped
# run fails its signoff call, so the table is written after all three.
sweep: rtl layout
	-signoff sim $(CONFIG) sweep_idle --corner tt,ss_hot,ss_cold,ff_cold --out build/sweep/corners
	-signoff sim $(CONFIG) sweep_idle --corner tt --samples 10 --out build/sweep/samples
	-signoff sim $(CONFIG) sweep_bridge --corner tt,ss_hot,ff_cold --out build/sweep/bridge
	$(PYTHON) -m varpwm.sweep table build/sweep/corners build/sweep/samples build/sweep/bridge doc/sweep.rst

# CROSSED CORNERS
crossed:
	$(PYTHON) design/crossed.py

clean:
	rm -rf build
