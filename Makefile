PYTHON ?= python3
CONFIG := signoff/varpwm.toml
CORNER ?= tt
BENCH ?= tone

.PHONY: all rtl tables test signoff check bench tone speed crossed clean

all: rtl

# LOGIC
rtl: build/tcount.vvp

build/tcount.vvp: rtl/tcount.sv rtl/tcount_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ -s tcount_cosim $^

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
