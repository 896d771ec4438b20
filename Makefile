PYTHON ?= python3
CONFIG := signoff/varpwm.toml
CORNER ?= tt
BENCH ?= tone

.PHONY: all rtl tables test signoff check bench tone speed crossed logic flow model agree curves clean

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

agree:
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
	signoff sim $(CONFIG) tone_full --corner tt
	$(PYTHON) -m varpwm.plot build/signoff/varpwm.sim.tone_full/spec/tone_full/tt/tone.txt doc/tone_tt.png

# SIMULATION SPEED
speed: rtl
	signoff sim $(CONFIG) speed --corner tt

# CROSSED CORNERS
crossed:
	$(PYTHON) design/crossed.py

clean:
	rm -rf build
