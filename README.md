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

After EN rises the sequencer holds both legs low and resets both integrators for eight CLKC
periods, then releases the bridge on a rising CLKC edge. When EN falls it stops the bridge on the
next rising CLKC edge and only then removes the bias.

## Blocks

| Cell | File | Contents |
|---|---|---|
| int1 | cells/int1.spice | two-stage Miller OTA with continuous-time CMFB, Rin = 40 kohm, Rf = 80 kohm, C1 = 20 pF, clamps, reset switches |
| int2 | cells/int2.spice | same topology, R2 = 400 kohm, C2 = 24 pF with Rz = 200 kohm, clamps, reset switches |
| carrier | cells/carrier.spice | VDD/R_T charge current into a cap_cmim integrator, mid-level servo with its filter bypassed in hold, tref buffer |
| pwm_core | cells/pwm_core.spice | pwm_sum (20 rppd units a side) and pwm_cmp (two-stage comparator) |
| bridge | cells/bridge.spice | one leg cell used twice: non-overlap logic on VDD, drivers with resistor-set turn-on for about 1 ns edges, switches, catch devices with interlocked gates; 3 nF damped decoupling |
| sequencer | cells/sequencer.spice | three-bit CLKC counter, run flip-flop, clock gate; run, hold and bias_en |
| bias | cells/bias.spice | IBIAS mirror bank, EN gating |
| varpwm | cells/varpwm.spice | top netlist with estimated wire loads |
| tcount | rtl/tcount.sv | test counter (SystemVerilog), run in ngspice through d_cosim |

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| INP, INN | in | common mode VDD/2, 0.45 V peak differential | audio input |
| IBIAS | in | 10 uA into the pin | bias current |
| CLKC | in | 1 MHz, 0 to VDD | carrier clock |
| EN | in | 0 to VDD | enable; low holds both legs low and every bias off |
| OUTP, OUTN | out | 0 to VDD | bridge legs |
| VDD, VSS | supply | 1.08 V to 1.32 V | analog blocks, comparator, non-overlap logic |
| PVDD, PVSS | supply, two pads each | same as VDD | drivers and H-bridge |
| CLKT, TEST | in | 32.768 MHz, 0 to VDD | test counter clock and test mode |
| TWORD | out | 0 to VDD | serial test word: start 1, OUTP count, OUTN count (12 bits each, MSB first), even parity, stop 1 |

## Results

All figures are on the schematic with the kit's corner models, from `signoff run
signoff/varpwm.toml` (the same figures from `signoff sim` of the bench named). None comes from the
model or from an extracted layout.

| Row | Bench | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| noise (uVrms) | noise | at most 12 | 9.32 | 10.77 | 8.98 | 8.12 |
| int1_dm_pm (deg) | int1_loop | at least 55 | 90.1 | 92.0 | 100.5 | 86.3 |
| int1_cm_pm (deg) | int1_loop | at least 45 | 71.0 | 72.8 | 77.5 | 68.1 |
| int2_dm_pm (deg) | int2_loop | at least 55 | 85.7 | 88.0 | 90.4 | 82.3 |
| int2_cm_pm (deg) | int2_loop | at least 45 | 78.5 | 79.7 | 83.8 | 76.6 |
| carrier_overshoot (%) | carrier | at most 25 | 9.9 | 9.9 | 10.0 | 10.2 |
| carrier_startup (us) | carrier | at most 20 | 5 | 7 | 9 | 4 |
| comparator_delay (ns, project) | pwm_cmp | at most 5 | 4.08 | 4.20 | 4.64 | 4.34 |
| dead_time (ns, project) | bridge | at most 3 | 1.63 | 2.01 | 1.96 | 1.45 |
| supply_bounce_bridge (V, project) | bridge | at most 0.1 | 0.057 | 0.039 | 0.036 | 0.087 |
| device_stress_bridge (V, project) | bridge | at most 1.65 | 1.34 | 1.42 | 1.47 | 1.44 |
| edge_time_max (ns, project) | bridge | at most 2 | 1.00 | 1.11 | 1.15 | 0.72 |
| edge_time_min (ns, project) | bridge | at least 0.5 | 0.57 | 0.64 | 0.62 | 0.55 |
| sequencer_release (periods, project) | sequencer | exactly 8 | 8 | 8 | 8 | 8 |
| sequencer_stop (ns, project) | sequencer | at most 1000 | 900.5 | 900.7 | 900.8 | 900.3 |
| edge_delay_spread (ns) | delay | at most 2 (stretch 0.5) | 0.22 | 0.14 | 0.17 | 0.28 |
| device_stress_delay (V, project) | delay | at most 1.65 | 1.45 | 1.59 | 1.63 | 1.52 |
| supply_bounce_delay (V, project) | delay | at most 0.1 | 0.084 | 0.070 | 0.068 | **0.111** |
| efficiency (%) | efficiency | at least 78 | 88.4 | no figure | no figure | 87.7 |

The edge-delay spread is taken on the schematic of pwm_core, which is not drawn yet. The
efficiency runs at ss_hot and ss_cold print no figure, because the load power still moves by more
than the 0.1 mW that the self-check allows between 21 us and 31 us. For the same reason the idle
runs print no idle current, offset or pop: the release after eight carrier periods leaves a
first-period error of up to 108 mV and a loop tail of about 3.5 us, which is not settled 20 us
after EN. One of the ten mismatch samples settled and gave 0.72 mA, 0.77 mV of offset and a pop of
9.3 mV. Read from the other idle records, the supply current is 0.70 mA to 0.72 mA and the largest
ten-period mean is 8 mV to 31.6 mV.

The count, tone and startup benches exist but are cut at one minute in CI, because at about 25 s
to 45 s of CPU a simulated microsecond they would need about 40, 55 and 45 minutes a run. Every
unmet or unmeasured row, the model, the logic's bench and flow, the drawn pwm_core and the planted
faults are listed in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, which runs every bench
at the corners and holds each figure to its limit. Its last line is the verdict, and only
SIGNOFF PASS is signed off. The benches also need ngspice 45 with OSDI and d_cosim, Icarus
Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy, scipy and pytest
(matplotlib for the plot).

## Use

A 10 kHz tone at -1 dBFS through the whole circuit at tt, with a PNG of the output in
doc/tone_tt.png:

    make tone

The tests, then the whole sign-off run (the CI's test command):

    make check

`make tables` regenerates the sizing tables in design/tables/ from ngspice sweeps at every corner,
and `make bench BENCH=noise CORNER=ss_hot` runs one bench at one corner. `make speed` prints the
CPU seconds per simulated microsecond of idle and count at tt after settling, with timepoints,
rejections and iterations. `make crossed` runs every block bench at seven crossed corners outside
the locked ones and writes doc/crossed_corners.rst.
