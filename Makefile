PYTHON ?= python3
CONFIG := signoff/varpwm.toml
CORNER ?= tt
BENCH ?= tone

.PHONY: all rtl tables test signoff check bench tone count speed sweep crossed logic flow model agree curves clean

all: rtl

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

# LOOP MODEL
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

agree: rtl
	signoff sim $(CONFIG) agree_full --corner $(CORNER)

# DATASHEET CURVES
# THD+N from the model with the tt coefficients, efficiency from four whole-circuit runs at tt
curves:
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

signoff: rtl
	signoff run $(CONFIG)

check: test signoff

bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# MAIN JOB
tone: rtl
	signoff sim $(CONFIG) tone --corner tt
	$(PYTHON) -m varpwm.plot build/signoff/varpwm.sim.tone/spec/tone/tt/tone.txt doc/tone_tt.png

# TEST COUNT TO ITS END
# -0.5, 0 and +0.5 of full scale at one corner, side by side
count: rtl
	signoff sim $(CONFIG) count_full --corner $(CORNER) --at dcin=-0.5,0,0.5 -j 3

# SIMULATION SPEED
speed: rtl
	signoff sim $(CONFIG) speed --corner tt

# ROBUSTNESS SWEEP
# Long idle runs at every corner and over the mismatch samples, and long bridge runs. A stopped
# run fails its signoff call, so the table is written after all three.
sweep: rtl
	-signoff sim $(CONFIG) sweep_idle --corner tt,ss_hot,ss_cold,ff_cold --out build/sweep/corners
	-signoff sim $(CONFIG) sweep_idle --corner tt --samples 10 --out build/sweep/samples
	-signoff sim $(CONFIG) sweep_bridge --corner tt,ss_hot,ff_cold --out build/sweep/bridge
	$(PYTHON) -m varpwm.sweep table build/sweep/corners build/sweep/samples build/sweep/bridge doc/sweep.rst

# CROSSED CORNERS
crossed:
	$(PYTHON) design/crossed.py

clean:
	rm -rf build
