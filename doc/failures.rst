Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench
and corner that showed them, all on the schematic.

First integrator and second integrator
--------------------------------------

- **Output common mode 34 mV low.** A narrow sink diode (W = 1 um) mirrored into sinks of
  W = 11.7 um gave a ratio near 15 instead of 11.7. The diode and the sinks are now built from equal
  fingers.
- **int1 common-mode phase margin of 11 deg at 0.33 MHz** (``int1_loop``, tt). The 1 Mohm
  resistors that biased the long PMOS loads made a pole near 64 kHz with 5 pF of gate capacitance
  inside the common-mode loop. The loads are now biased from a mirror and the CMFB acts on the
  first-stage tail.
- **Output common mode 40 mV to 64 mV off** after that change. Only part of the tail was under
  CMFB control, so the load-to-tail mismatch was amplified into the common-mode error. The whole
  tail is now controlled (1/12 diode ratio), which leaves 6 mV to 17 mV.
- **int1 differential phase margin of 31 deg** (``int1_loop``, tt). The 1.2 kohm Miller nulling
  resistor was below 1/gm of the output device and left a right-half-plane zero near 11 MHz. It is
  now 6 kohm, about 1.5/gm.
- **3.4 uA drawn with EN low.** With no bias current the first-stage drains drifted low, the output
  devices turned on and current flowed through the clamps into Rin and Rf. An off-state pull-up,
  driven from the ib node through an inverter pair, now holds the first-stage drains high.
- **No noise analysis.** A ``.save`` line makes ngspice keep no noise vectors, so it skips
  ``.noise``. The noise deck has none.

Bridge
------

- **80 mA shoot-through for about 100 ps** (``bridge``, tt, 0.08 V of supply droop at idle and
  0.117 V at ff_cold). The catch sections switched in step with a slow main turn-off. The turn-off
  stages are now stronger (360 um pull-up on the PMOS gate, 70 um pull-down on the NMOS gate) and
  the catch path has four small delay stages.
- **Decoupling leakage of 45 uA at tt and 190 uA at ff_cold.** NMOS gate capacitors leak through
  thin oxide. PMOS capacitors, which leak about seven times less, replace them.
- **0.106 V of supply bounce** for a 100 mA reversal with 1 nF and 0.6 ohm of damping (lumped
  estimate). The decoupling is now 1.5 nF behind 0.5 ohm.

Carrier and PWM core
--------------------

- **About 2 mV of comparator offset** with a five-transistor first stage, a gain stage and an
  inverter, because the gain stage balanced away from the inverter threshold. Delays were -2 ns and
  +10 ns with 2 ns to 3.5 ns of spread (``pwm_cmp``, tt). Every stage is now biased as a replica of
  the one before, so each trips at the previous node's balance point.
- **2 mV of offset from narrow-width effects.** Ratioed devices were drawn as one wider device
  (8 um against 2 x 4 um). They are now whole unit devices with ``m``.
- **About 8 ns of delay, growing as slope^-0.6,** from a high-gain first stage whose output swung
  near the rail. The first stage is now a low-gain preamplifier with a 2/3 cross-coupled to diode
  ratio, L = 0.13 um loads and a 2 um tail.
- **0.6 mV residual offset at ff_cold** between the output replica and the inverter threshold. The
  output inverter is now Wn = 2 um, Wp = 1 um, which leaves -0.35 mV to +0.12 mV.
- **0.52 uA drawn with EN low** through the ramp and servo resistors. The ramp driver is now
  three-state.
- **Bench traps.** ``.options interp`` corrupted the PWL ramps and gave -96 ns delays, and ``ln``
  can't be a parameter name in ngspice because it is the logarithm.

Start-up sequencer and integrator reset
---------------------------------------

- **int1 held near ground in hold** (whole circuit, idle, tt). With a switch across each C1 the
  OTA output was tied to its own summing node, which the low legs pull to a third of the supply
  through Rf. The input pair then starved and the outputs sat at 35 mV for the whole hold, and
  the release gave a -252 mV period. int1 now shorts its two outputs together and its two
  summing nodes together, so only the differential charge of C1 is cleared and the output common
  mode stays at 0.605 V in hold.
- **int2 latched near ground when the bias came up** (whole circuit and a block transient with
  the bias ramped on, tt and ss_cold, 0.09 V to 0.11 V on both outputs). The summing nodes of
  int2 hang on 600 kohm, so the outputs falling at bias-up pulled them low through C2, and the
  pair starved with the outputs near ground. This is a stable state with the capacitors shorted.
  The hold now also shorts R2, so the summing nodes follow int1 at mid-supply, and int2 comes up
  at 0.62 V (tt), 0.58 V (ss_cold) and 0.68 V (ff_cold).
- **Run flip-flop without power-up skew** (``sequencer``, ss_cold). A supply ramp left the master
  at 0.39 V with VDD at 0.75 V and the run stopped with 'timestep too small'. A 2u/1u PMOS gate
  capacitor on the master's inverse output settles it low on a ramp (1u/0.5u was too small).
- **Run high as a second operating point** with a steady supply. A static run flip-flop with no
  reset has both states at DC. ``.nodeset`` alone did not hold it, and ``.ic`` on run alone let it
  return high at ff_cold and ss_hot with 0.7 mA of contention. ``.ic`` on run and its master
  starts it cleared, and any other state is cleared by the first carrier edge.
- **signoff copied ``.ic`` into every subcircuit of the file**, so a sequencer split into stage
  subcircuits failed with 'IC on non-existent node'. The counter is written flat in one
  subcircuit.
- **Floating stack nodes beyond the rails.** In the release gate with EN nearest ground, the
  stack nodes rose 460 mV above VDD. Putting the inputs that change least nearest VDD limits it to
  255 mV, and putting ``hold`` on top of the bias_en NAND keeps its inner node within 40 mV.
- **3.7 mV left on C2 after eight periods** at ss_cold with 2 um switches. 4 um switches leave
  3 uV.

Whole circuit
-------------

- **Transient stops with 'timestep too small'.** Every whole-circuit bench stops between 1 us and
  20 us, always at an edge where the comparator output and the bridge switch, with ngspice naming
  the node ``vdd_bond``. Saved waveforms show the accepted step before the failure spanning the
  whole comparator-to-bridge cascade (about 10 ns), after which Newton does not converge even at
  steps of 1e-20 s. The cause is not found yet. Attempts on the idle deck at tt, each on the same
  netlist:

  ========================================================== =====================================
  Change                                                      Result
  ========================================================== =====================================
  method gear or trap, maxord 1 or 2, reltol 1e-4 or 1e-3     stops at 1 us to 20 us
  max step 25 ns, 5 ns, 2 ns and 1 ns                         stops (1 ns with trap reached 20 us)
  itl4 100, trtol 1 or 50, chgtol, gmin 1e-11 or 1e-9         stops
  rshunt, cshunt, pivtol, pivrel 0.1, KLU                     stops (KLU reached 25 us)
  abstol and vntol relaxed to 1e-9 A and 1 mV                 stops
  VDD bond wire as 1 mohm, or 100 pF to 300 pF on-chip decap  stops
  bridge or pwm_core on an ideal supply                       reached 4 us to 9.5 us, not longer
  behavioural comparator, faster bridge input edge            stops
  receiver as 16 ohm alone, catch sections three times wider  stops
  ========================================================== =====================================

  Narrowing the netlist showed that the bridge with its bond wires is enough: the bridge bench
  alone, run for 60 us with a 25 ns largest step, stops the same way at 41 us, while its own 1 ns
  largest step over 18 us had hidden it. Runs of the count bench, whose d_cosim bridges watch the
  legs, went on without a stop. A digital probe (adc_bridge, no analog load) on the comparator output
  and both legs now makes ngspice place a timepoint on every switching edge, and idle at tt then ran
  its whole 82 us (1981 s of CPU) where it had stopped at 8.3 us. The probe is in
  ``benches/board.inc``.

- **Whole-circuit runs are too slow for CI.** The transient costs 9 s to 25 s of CPU a
  microsecond (the bridge alone about 1.7 s), so idle needs about 14 min and tone about 45 min. The
  whole-circuit benches therefore run in CI with a 1 minute limit (3 minutes in ``signoff run``) and
  stop there, and their rows
  stand in ``signoff/pending`` until the runs are faster.
