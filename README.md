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
| carrier | cells/carrier.spice | VDD/R_T charge current into a cap_cmim integrator, mid-level servo, tref buffer |
| pwm_core | cells/pwm_core.spice | pwm_sum (20 rppd units a side) and pwm_cmp (two-stage comparator) |
| bridge | cells/bridge.spice | one leg cell used twice: non-overlap logic on VDD, drivers with resistor-set turn-on for about 1 ns edges, switches, catch devices with interlocked gates; 1.5 nF damped decoupling |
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

All figures are on the schematic, from `signoff run signoff/varpwm.toml` or `signoff sim` of the
bench named, with the kit's corner models. None comes from the model or from an extracted layout.

| Row | Bench | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| noise | noise | at most 12 uVrms | 9.32 | 10.77 | 8.98 | 8.12 |
| int1_dm_pm | int1_loop | at least 55 deg | 90.2 | 92.0 | 100.6 | 86.4 |
| int1_cm_pm | int1_loop | at least 45 deg | 71.0 | 72.8 | 77.5 | 68.1 |
| int2_dm_pm | int2_loop | at least 55 deg | 85.9 | 88.2 | 90.7 | 82.6 |
| int2_cm_pm | int2_loop | at least 45 deg | 78.5 | 79.7 | 83.8 | 76.6 |
| carrier_overshoot | carrier | at most 25 % | 9.9 | 9.9 | 10.0 | 10.2 |
| carrier_startup | carrier | at most 20 us | 5 | 7 | 9 | 4 |
| dead_time | bridge | at most 3 ns | 0.33 | 0.50 | 0.50 | 0.23 |
| supply_bounce_bridge | bridge | at most 0.1 V | 0.054 | 0.052 | 0.051 | 0.065 |
| device_stress_bridge | bridge | at most 1.65 V | 1.37 | 1.32 | 1.34 | 1.44 |
| comparator delay, largest (project) | pwm_cmp | at most 5 ns | 4.08 | 4.20 | 4.64 | 4.34 |
| comparator spread, worse edge (project) | pwm_cmp | (2 ns row on the whole circuit) | 0.38 | 0.29 | 0.40 | 0.46 |

Every whole-circuit bench (delay, efficiency, idle, count, tone, startup) exists and runs in CI, but
none finishes there: a run costs 9 s to 25 s of CPU a microsecond, and the benches stop at a limit
that keeps CI within its time. Before the timestep guard in benches/board.inc, ngspice also
stopped with "timestep too small" at a bridge switching edge (see doc/failures.rst). So CI gives
no whole-circuit figure yet. Those rows, the model, the logic's bench and flow, the drawn pwm_core
and the planted faults are listed in `signoff/pending`.

One idle run at tt was taken by hand outside CI: the deck that
`signoff sim signoff/varpwm.toml idle --corner tt` writes, run to its end in ngspice and measured by
`python3 -m varpwm.post idle`. It covered 82 us in 1981 s of CPU with no stop, and gave 0.602 mA of
idle supply current against the 1.2 mA limit and 0.0002 mV of offset without mismatch (the offset
row needs its ten mismatch samples, which were not run).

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
