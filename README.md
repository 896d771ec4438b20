# varpwm

varpwm is a filterless Class-D receiver driver for an earbud hearing-assist chip on IHP SG13G2,
built from sg13_lv devices, rppd resistors and cap_cmim capacitors. It takes a differential analog
input (0.45 V peak full scale), amplifies it by two with a gain set only by matched rppd ratios, and
drives a bridge-tied 16 ohm + 44 uH receiver with two-level PWM at 1 MHz from one supply of 1.08 V
to 1.32 V, over -10 C to 70 C. Its main figure is 12 uVrms of input-referred idle noise.

The input is fed forward through an rppd summing network straight onto the comparator input beside
the carrier, so the loop filter carries only error and ripple and the comparator crosses at nearly
the same slope at every duty.

```
 INP/INN ─┬─ Rin ─► int1 ──► int2 ── lfp/lfn ──► pwm_core ── cmp ──► bridge ──► OUTP/OUTN ──► receiver
          │          ▲                             ▲ ▲ (pwm_sum + pwm_cmp)
          │          └──── Rf from OUTP/OUTN       │ └── tri/tref ◄── carrier ◄── CLKC
          └──────────── feedforward (pwm_sum) ─────┘
 EN, CLKC ──► sequencer ──► run (bridge), hold (int1, int2), bias_en (bias, carrier)
 IBIAS ──► bias ──► every block                CLKT, TEST, OUTP, OUTN, CLKC ──► tcount ──► TWORD
```

After EN rises the sequencer holds both legs low and resets both integrators until the eighth
rising CLKC edge after EN, seven to eight periods later, and releases the bridge on that edge. When
EN falls it stops the bridge on the next rising CLKC edge and only then removes the bias.

## Blocks

| Cell | File | Contents |
|---|---|---|
| int1 | cells/int1.spice | two-stage Miller OTA with continuous-time CMFB, Rin = 40 kohm, Rf = 80 kohm, C1 = 30 pF, clamps, reset switches |
| int2 | cells/int2.spice | same topology, R2 = 400 kohm, C2 = 16 pF with Rz = 320 kohm, clamps, reset switches |
| carrier | cells/carrier.spice | VDD/R_T charge current into a cap_cmim integrator, mid-level servo with its filter bypassed in hold, tref buffer |
| pwm_core | cells/pwm_core.spice, layout/pwm_core.py | pwm_sum (20 rppd units a side) and pwm_cmp (two-stage comparator), drawn and extracted |
| bridge | cells/bridge.spice | one leg cell used twice: non-overlap logic on VDD, drivers with resistor-set turn-on for about 1 ns edges, switches, catch devices with interlocked gates; 3 nF damped decoupling |
| sequencer | cells/sequencer.spice | three-bit CLKC counter, run flip-flop, clock gate; run, hold and bias_en |
| bias | cells/bias.spice | IBIAS mirror bank, EN gating |
| decap | cells/decap.spice | 200 pF of PMOS gate behind 1 ohm between VDD and VSS |
| varpwm | cells/varpwm.spice | top netlist with estimated wire loads |
| tcount | rtl/tcount.sv | test counter (SystemVerilog), run in ngspice through d_cosim |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| INP, INN | in | common mode VDD/2, 0.45 V peak differential | audio input |
| IBIAS | in | 10 uA into the pin | bias current |
| CLKC | in | 1 MHz, 0 to VDD | carrier clock |
| EN | in | 0 to VDD | enable; low holds both legs low and every bias off. Raise EN only once VDD and PVDD are within 1.08 V to 1.32 V, because the sequencer has no supply monitor. |
| OUTP, OUTN | out | 0 to VDD | bridge legs |
| VDD, VSS | supply | 1.08 V to 1.32 V | analog blocks, comparator, non-overlap logic |
| PVDD, PVSS | supply, two pads each | same as VDD | drivers and H-bridge |
| CLKT, TEST | in | 32.768 MHz, 0 to VDD | test counter clock and test mode |
| TWORD | out | 0 to VDD | serial test word: start 1, OUTP count, OUTN count (12 bits each, MSB first), even parity, stop 1 |

## Loop model

THD+N and the loop's phase margin come from a real-number SystemVerilog model of the loop in
model/, one module a block, built with Verilator. The model bench (`varpwm/model.py`) first runs
short block benches on the cells at the corner (`varpwm/coefficients.py`) and takes these
coefficients from them:

| Coefficient | Block bench |
|---|---|
| Rin, Rf of int1 | operating point with 10 mV of input |
| time constants, OTA gain and bandwidth of int1 and int2 | .ac of each integrator in its network, fitted from 20 Hz to 2 MHz to a one-pole OTA |
| C2 | .ac of the kit's cap_cmim of its size |
| clamp levels | operating point driven 0.2 V past full scale |
| summing weights | DC steps on pwm_core |
| carrier amplitude and mid-level | 16 us transient of the carrier with pwm_core as load |
| comparator delay table | rising and falling delay of pwm_core at 0.3, 0.45 and 0.6 mV/ns and three common modes |
| dead time, switch resistance, edge time | 4 us transient of the bridge at 25 mA |
| input noise density | .noise of int1 with its network |

The model then runs a 1 kHz tone at -3 dBFS for 21 ms, with input noise as seeded samples shaped
to the .noise density, and takes THD+N from 20 Hz to 20 kHz over the last 20 ms. The phase margin
and unity-gain frequency come from the linearised loop with the same coefficients: PWM gain from
the carrier and the loop filter ripple at the crossings, the comparator delay and dead time as a
delay, and both integrators with finite gain and bandwidth.

The agree bench runs the whole transistor circuit on a 10 kHz tone at -6 dBFS and fits the
fundamental over 52 carrier periods from 26 us (two halves that must agree within 0.03 dB), runs
the model on the same tone with the coefficients of the same corner, and prints the difference.

## Test counter

`rtl/tcount.sv` is checked three ways, each in CI:

| Check | Run | Figure |
|---|---|---|
| self-checking bench | `rtl/tcount_tb.sv` in Icarus, 4.3 ms: legs of known and unequal duty, TEST rising between carrier edges and falling at each of the 27 bit positions of a frame; every frame decoded and compared with the bench's own count | logic.failures |
| reset test | `rtl/tcount_reset_tb.sv` in Icarus: registers start unknown, any x or z on TWORD after the drain time counts | logic.unknown_outputs |
| flow | `varpwm/flow.py`: the kit's stock OpenROAD flow (flow/config.mk), then OpenSTA on the routed design with the slow and the fast Liberty alone, each with a 5 % derate | flow slacks, route_violations |

On transistors the count bench runs the whole circuit with the counter in d_cosim. CLKT is an
event-driven digital clock (d_osc) that goes straight into the counter, because an analog 32.768 MHz
pulse with 1 ns edges would cost more timepoints than the rest of the circuit. TEST rises at 9 us,
between the release at 8.5 us and the next carrier edge, so the first window runs from 9.5 us to
73.5 us. The counted duty of each leg is compared with the duty measured from its transient over
the same window, and the DC output is the mean of V(OUTP) - V(OUTN) over the window's last 10 us.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project.

| Fault | Patch | Caught by |
|---|---|---|
| C2 of int2 wired to the summing nodes, so Rz is bypassed | int2_zero_bypassed.patch | loop_pm |
| int1 input pair at minimum length | int1_short_pair.patch | noise |
| window closed after 63 carrier periods | window_63.patch | logic_bench |
| one pull-up unit of the cn side left out of the summing array | missing_sum_unit.patch | lvs of pwm_core |

The layout fault is judged by `signoff/pwm_core.toml`, which rebuilds the GDS in its copy
(`make -B layout`), and the other three by `signoff/varpwm.toml`.

## Layout

pwm_core is drawn by `layout/pwm_core.py` (`make layout`). KLayout's Python generates each of the
kit's SG13_dev PCells on its own, gdstk places and wires them, and the script writes
build/gds/pwm_core.gds. `signoff/pwm_core.toml` judges the drawn core: the kit's KLayout DRC deck,
Magic extraction and a netgen match against cells/pwm_core.spice, and the comparator delay of the
extracted netlist (capacitance only) at the four locked corners. Every bench of
`signoff/varpwm.toml` simulates that extracted netlist in place of the schematic, so
edge_delay_spread and every whole-circuit row are judged on the extracted core.

- The summing array holds the 40 rppd units (200 kohm each) in two rows of 22 slots, with a dummy
  unit at each end of each row. The cp and cn units alternate along each row, and every group sits
  beside its partner (carrier beside tref, inp beside inn, lfp beside lfn, pull-up beside pull-up).
  Both rows face one channel of ten Metal2 buses, one a net, with the substrate taps under the vss
  bus.
- The comparator's input pair is one four-finger device with fingers cn, cp, cp, cn around a shared
  tail and a dummy on each side. The loads are mirrored about the pair's centre, the two current
  mirrors are interleaved, and the bias device shares the tail's four-finger bank.
- The comparator sits right of the array with cp straight across the gap. vdd, vss, cn and ib use
  Metal3 columns in the gap.
- The first-stage outputs (load_p, load_n) are ports of pwm_cmp and so nets of pwm_core, and they
  are labelled in the top cell, because the whole-circuit benches' step hint reads them. Every
  port is labelled on metal in the top cell.

`make layout_plot` draws doc/pwm_core_layout.png from the GDS.

![pwm_core layout](doc/pwm_core_layout.png)

## Whole-circuit simulation

Every whole-circuit bench runs with method gear, reltol 1e-4 and trtol 7 (xtrtol 7 for the count
bench, whose XSPICE devices would cut trtol to 1), and with the KLU solver (`.option klu` in
`benches/board.inc`), which takes the same Newton path as ngspice's default sparse solver at less
CPU an iteration. KLU breaks .noise, so the block benches keep the default. The kit's MOS model
has no voltage limiting, and when Newton fails ngspice retries its OSDI devices from the diverged
iterate, so a run that takes one large step across the start of a comparator edge ends with
'timestep too small'. A step hint in `benches/board.inc` guards against it. It is an isolated
node with 100 pF on it that follows the difference x of the comparator's first-stage outputs as
sin(x/2 mV) exp(-(x/20 mV)^2), held flat while the sequencer's bias_en is low. It loads nothing,
and within about 30 mV of every real crossing of the first stage, whatever the comparator's
offset, its truncation error keeps the steps short. A second node follows the cosine of the same
argument in the same window, because the sine's truncation error vanishes at its peaks. On the
extracted core a mismatch sample stopped where the comparator output left its rail with the sine
at its peak, and with the cosine beside it the same run ended (doc/failures.rst, layout of
pwm_core). The hint replaces the digital edge probes of the earlier benches, which cut trtol to 1.
Held by EN instead of bias_en, it went flat while the loop still ran after EN fell, and the
startup deck stopped there at ff_cold. The first-stage outputs are nets of pwm_core (load_p,
load_n), so the hint reads the same names in the schematic and in the extracted netlist.

The robustness sweep (`make sweep`, table in doc/sweep.rst) runs the idle deck for 41 us at every
corner and over the ten mismatch samples at tt, and the bridge bench for 100 us at three corners,
and each idle run records whether pwm_core was extracted or schematic. On commit 84a2e32 (the
bridge runs on d6b769c, with the same bridge deck and cells; the recipe's three runs started by
hand side by side) all 17 runs ran to their end, every idle run on the extracted core, at 5,350 to
5,780 Newton iterations and 1,640 to 1,810 timepoints a simulated microsecond. The same sweep on
d6b769c, before the cosine hint, stopped mismatch sample 2 at 30.75 us (doc/failures.rst, layout
of pwm_core). On the schematic, on commit 29d9be0, the idle runs took 5,100 to 5,560 iterations
and 1,560 to 1,740 timepoints a microsecond, and the sweep on commit 50536d8, before KLU, took
29 s to 40 s of CPU a microsecond at the same iterations. In a side-by-side pair of 16 us idle
runs at tt on commit d6b769c, the extracted core took the same timepoints and iterations as the
schematic (24,224 and 77,759 against 24,170 and 77,223) and 19 % more device-load time (201 s
against 170 s), because Magic extracts every finger as its own device (297 MOS and 92 rppd against
270 and 88) and adds 441 wiring capacitors. A looser chgtol (1e-12) cut the iterations by about a quarter
but stopped the startup and bridge benches within 1 ns source edges, so it was not taken. Every
stop of the earlier settings is kept in doc/failures.rst (step hint and solver settings). `make
speed` on commit bf50a4d (the circuit and decks of 2ba66f9, three runs on an otherwise idle
machine) gives 5,680 iterations, 1,760 timepoints and 14.1 s of CPU a simulated microsecond after
settling for idle at tt, and 5,680 iterations and 14.4 s for count, against the 3,300 iterations
and 13 s aimed at (signoff/pending, speed). The edge-probe settings that it compares with stopped
at 10.76 us on this circuit; they gave about 6,400 iterations a microsecond on the circuit as it
first landed.

## Results

Every figure below comes from a run of `.ci/run` on a clean clone of commit 394d85c, with a
read-only copy of the shared folder beside it and an empty HOME (48 minutes of wall time on eight
cores). `signoff run signoff/pwm_core.toml` gave SIGNOFF PASS with its planted fault caught, and
`signoff run signoff/varpwm.toml` gave SIGNOFF OPEN with 44 of 48 spec items passed and all three
of its planted faults caught. Every bench takes pwm_core from its extracted layout, so no bench
simulates the schematic of pwm_cmp, which LVS matches to the layout in the same run.

pwm_core is simulated from its extracted layout (capacitance only) in every bench of both
configurations, and every other block from its schematic with the kit's corner models. signoff
prints the whole-circuit rows as met on the schematic because those runs mix the two, and its
notes list every block but pwm_core as simulated from the SPICE netlist. THD+N, the loop phase
margin and the unity-gain frequency come from the model, with coefficients from block benches at
each corner (the summing weights and the comparator's delay table from the extracted core). The
counter's figures come from its RTL and its routed layout.

| Row | Bench | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| noise (uVrms) | noise | at most 12 | 9.34 | 10.79 | 9.00 | 8.14 |
| int1_dm_pm (deg) | int1_loop | at least 55 | 89.0 | 90.9 | 99.6 | 85.1 |
| int1_cm_pm (deg) | int1_loop | at least 45 | 71.3 | 73.2 | 77.8 | 68.4 |
| int2_dm_pm (deg) | int2_loop | at least 55 | 82.4 | 85.1 | 86.1 | 78.8 |
| int2_cm_pm (deg) | int2_loop | at least 45 | 78.6 | 79.8 | 83.9 | 76.6 |
| carrier_overshoot (%) | carrier | at most 25 | 9.9 | 9.9 | 10.0 | 10.2 |
| carrier_startup (us) | carrier | at most 20 | 9 | 9 | 9 | 9 |
| comparator_delay (ns, project), extracted | pwm_core | at most 5 | 3.81 | 3.67 | 4.16 | 4.05 |
| dead_time (ns, project) | bridge | at most 3 | 1.55 | 1.94 | 1.91 | 1.36 |
| supply_bounce_bridge (V, project) | bridge | at most 0.1 | 0.046 | 0.031 | 0.029 | 0.070 |
| device_stress_bridge (V, project) | bridge | at most 1.65 | 1.31 | 1.27 | 1.33 | 1.41 |
| edge_time_max (ns, project) | bridge | at most 2 | 0.92 | 1.33 | 1.35 | 0.86 |
| edge_time_min (ns, project) | bridge | at least 0.5 | 0.59 | 0.65 | 0.62 | 0.56 |
| sequencer_release (rising CLKC edges, project) | sequencer | exactly 8 | 8 | 8 | 8 | 8 |
| sequencer_stop (ns, project) | sequencer | at most 1000 | 900.6 | 900.9 | 900.8 | 900.4 |
| sequencer_late_stop (mV, project) | sequencer | at most 100 | 2.88 | 1.97 | 1.06 | 9.66 |
| edge_delay_spread (ns), extracted core | delay | at most 2 (stretch 0.5) | 0.19 | 0.14 | 0.14 | 0.27 |
| device_stress_delay (V, project) | delay | at most 1.65 | 1.39 | 1.42 | 1.47 | 1.47 |
| supply_bounce_delay (V, project) | delay | at most 0.1 | 0.063 | 0.052 | 0.050 | 0.084 |
| vdd_bounce_delay (mV, project) | delay | at most 10 | 0.84 | 0.55 | 0.59 | 1.26 |
| efficiency (%) | efficiency | at least 78 | 87.5 | 87.1 | 88.0 | 86.0 |
| supply_bounce_efficiency (V, project) | efficiency | at most 0.1 | 0.046 | 0.031 | 0.029 | 0.070 |
| vdd_bounce_efficiency (mV, project) | efficiency | at most 10 | 0.84 | 0.55 | 0.59 | 1.26 |
| device_stress_efficiency (V, project) | efficiency | at most 1.65 | 1.31 | 1.27 | 1.33 | 1.41 |
| idle_current (mA) | idle | at most 1.2 | 0.811 | | | |
| offset (mV), ten samples at tt | idle | at most 5 | 0.01 to 1.52 | | | |
| pop (mV, project), ten samples at tt | idle | at most 20 | **5.4 to 34.3** | | | |
| startup (us) | startup | at most 50 | 16.5 | 12.5 | 13.5 | 16.5 |
| overload_recovery (us) | startup | at most 20 | 15.5 | 18.5 | 18.5 | 13.5 |
| pop_en_fall / pop_en_rise_again (mV, project) | startup | at most 20 | 0.84 / 3.44 | 1.08 / 5.40 | 1.06 / 4.99 | 2.90 / 3.54 |
| supply_bounce_overload (V, project) | startup | at most 0.1 | 0.076 | 0.060 | 0.061 | 0.095 |
| device_stress_overload (V, project) | startup | at most 1.65 | 1.443 | 1.467 | 1.514 | 1.507 |
| tone_thd (dB) | tone | at most -50 | -51.8 | | | |
| thd_n (dB), model | model, without the circuit's harmonics | at most -70 (stretch -80) | -87.2 | -84.8 | -86.4 | -88.8 |
| loop_pm (deg), model | model | at least 45 | 69.7 | 70.9 | 71.9 | 67.5 |
| unity-gain frequency (kHz), model | model | | 105.1 | 103.7 | 102.6 | 106.4 |
| logic_bench (failures) | logic | 0 | 0 | | | |
| logic_reset (unknown outputs) | logic | 0 | 0 | | | |
| slack_setup_slow / slack_hold_slow (ns) | flow | at least 0 | 4.875 / 0.397 | | | |
| slack_setup_fast / slack_hold_fast (ns) | flow | at least 0 | 5.500 / 0.137 | | | |
| route_violations | flow | 0 | 0 | | | |

On the schematic of pwm_core (CI run on commit 2ba66f9) the edge-delay spread was 0.20, 0.14,
0.16 and 0.28 ns and the comparator delay 4.08, 4.20, 4.64 and 4.34 ns at the four corners, so
the extracted core moves the spread by at most 0.02 ns and is 0.3 ns to 0.5 ns faster (datasheet,
layout of pwm_core). The carrier start-up includes the hold, in which the servo runs without its
filter. Idle, efficiency and each step of the delay bench are measured from 25 us after EN or
later, and the tone from 40 us after EN. The analog decoupling holds on-chip VDD to VSS
within 1.3 mV of the pad supply at every corner. The idle current of 0.811 mA includes the
bridge's own 261 uA at tt (bridge bench), most of it in the catch switches. The pop misses its
limit in two of the ten mismatch samples (samples 3 and 9), because after release the loop filter
has to take up the offsets of the comparator and the carrier and the loop overshoots while it
does. The extracted netlist holds more devices than the schematic, so every device draws other
mismatch values for the same seeds, and the samples are not the schematic's (6.2 mV to 30.1 mV
there, three samples above 20 mV). Recovery after the overload is within the row's 20 us but
reaches 18.5 us at ss_hot and ss_cold, against the 15 us that the plan budgets. The largest
voltage across a bridge device after the overload is 1.514 V (ss_cold), and the supply bounce
after it 0.095 V at ff_cold, within its 0.1 V. The tone gives -51.8 dB of THD on a 0.8 V
fundamental. The plot in doc/tone_tt.png comes from the CI run on commit 50536d8, on the
schematic, which gave -51.8 dB too, mostly the third harmonic (2.6 mV) and the second (1.6 mV).

The count and agree benches are cut at one minute in CI. They run the whole circuit for 75 us
(twelve times) and 79 us (four times), which CI can't hold next to the other whole-circuit runs.
`make count` and `make agree` run them to their end. The agree bench ran to its end on commit
e4676ab at tt (0.015 dB against 0.3 dB) and at ss_hot on commit 65ae921 (0.052 dB), both on the
schematic of pwm_core. The count rows have no figure yet, and the test_count row in
`signoff/pending` records why. Every unmet or unmeasured row is listed in `signoff/pending`, which
CI prints.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, which runs every bench
at the corners and holds each figure to its limit. Its last line is the verdict, and only
SIGNOFF PASS is signed off. The benches also need ngspice 45 with OSDI and d_cosim, Icarus
Verilog (counter benches and d_cosim), Verilator 5 (the loop model), Yosys with read_slang and
OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME` (the counter's flow), the IHP SG13G2 kit
under `$PDK_ROOT`, and Python 3.11 with numpy, scipy and pytest (matplotlib for the plots). The
layout script runs in KLayout's own Python (`$PYTHON_EXE`, which holds the klayout module and the
kit's PCells) with gdstk installed there, and signoff checks the layout with KLayout, Magic and
netgen.

## Use

A 10 kHz tone at -1 dBFS through the whole circuit at tt, with a PNG of the output in
doc/tone_tt.png:

    make tone

The tests, then the whole sign-off run of the drawn core and of the design (the CI's test
command):

    make check

`make layout` writes build/gds/pwm_core.gds, and `make layout_plot` draws it into
doc/pwm_core_layout.png.

`make model CORNER=ss_hot` runs the block benches and the model at one corner, `make agree` the
agreement bench with its whole 79 us transistor run, `make count CORNER=tt` the count bench to
its end at the three DC inputs, `make logic` and `make flow` the counter's benches and flow, and
`make curves` the datasheet's THD+N and efficiency plots. `make tables` regenerates the sizing
tables in design/tables/ from ngspice sweeps at every corner, and `make bench BENCH=noise
CORNER=ss_hot` runs one bench at one corner. `make speed` runs idle with the earlier edge-probe
settings, idle with the step hint and count side by side at tt, and prints the CPU seconds,
timepoints, rejections and Newton iterations a simulated microsecond of each after settling.
`make sweep` runs the robustness sweep and writes doc/sweep.rst. `make crossed` runs every block
bench at seven crossed corners outside the locked ones and writes doc/crossed_corners.rst.
