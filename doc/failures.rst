Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench
and corner that showed them, on the schematic unless the entry says otherwise.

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
  estimate). The decoupling became 1.5 nF behind 0.5 ohm.
- **0.111 V of supply bounce at ff_cold** (delay bench at -90 % of full scale, 50 mA in the
  receiver). Each edge reverses about 91 mA in the 1 nH supply loop, and 1.5 nF behind 0.5 ohm left
  a dip of 0.110 V on the bridge bench at 82 % duty. There 3 nF gave 0.089 V, 0.25 ohm gave 0.099 V
  and both together 0.066 V, so the decoupling is now 3 nF behind 0.25 ohm (0.25 mm2 of PMOS gate).
  The bridge bench at 25 mA moved from 0.087 V to 0.051 V at ff_cold, and the idle own current rose
  from 283 uA to 317 uA there.
- **Legs switching in 0.15 ns** (``bridge``, tt, 0.04 ns to 0.13 ns 10 % to 90 %, 85 mV above the
  supply at idle). Strong final drivers switched the 3.4 mm and 1.2 mm switches as fast as they
  could. The turn-on of each main gate now runs through a switch and an rppd resistor (190 ohm
  high side, 450 ohm low side) while the turn-off stays strong, which gives 0.55 ns to 1.15 ns at
  the four corners. Sized first with transistors alone, the turn-on spread too far over corners:

  ============================================================ ==================================
  Change                                                       Result (bridge bench)
  ============================================================ ==================================
  final drivers at 1/8 width                                   0.14 ns to 0.38 ns
  final drivers at 1/16 width                                  0.30 ns to 0.62 ns, catch fought
                                                               the slow turn-off
  turn-on 6 um, catch delay two stages                         0.53 ns at ff_cold, 1.98 ns at
                                                               ss_hot, 0.42 ns with 5 um at ff
  turn-on 3 um                                                 dead time 3.36 ns at tt
  ============================================================ ==================================

- **Shoot-through through a single-gate catch** (``bridge``, idle own current 117 uA to 299 uA,
  53 uA before). With slow gates, the catch inverter either lagged the incoming main switch and
  conducted against it, or led and let the load current push the leg past the rail. The catch
  PMOS and NMOS now have separate gates, each enabled only while the opposite catch gate is off and
  released through an rppd (2.7 kohm, 2.9 kohm) when the incoming main switch is enabled. Idle own
  current is 82 uA to 283 uA. The floor comes from the edge-time row itself: at idle the load
  current alone would swing the 2.7 pF leg in about 0.2 ns, so the outgoing catch has to slow it,
  which costs about 70 uA at tt. Attempts that did worse:

  ============================================================ ==================================
  Change                                                       Result (3.2 us deck, tt)
  ============================================================ ==================================
  catch gates from the main final stages, weak release         907 uA loaded
  catch released by gates sensing the opposite main gate       826 uA loaded, release too late
  catch interlocked with the opposite catch gate, strong       163 uA idle, 0.67 V overshoot
  release
  catch released at the incoming main's threshold              250 uA to 300 uA idle
  main turn-on waiting for the catch's Miller plateau          208 uA to 231 uA, 0.45 V to 0.70 V
                                                               overshoot
  final design with slower catch release (14 um resistors)     ff_cold 455 uA, bounce 0.107 V
  ============================================================ ==================================

- **1.670 V across a low-side device after the overload at ss_cold** (``startup``, schematic,
  CI run on commit 50536d8, against the device_stress_overload row's 1.65 V). It
  had not been seen before because the bench printed no figure at ss_cold. At 51.51 us, 1.5 us
  after the 1.5 x full-scale overload ends and with about 60 mA in the receiver, outn stands
  1.670 V above on-chip PVSS while PVDD to PVSS is 1.133 V, so the leg is 0.54 V above PVDD. The
  same run gives 1.534 V at tt, 1.619 V at ss_hot and 1.597 V at ff_cold. In the record of the CI
  run on commit 50536d8, read at 1 ns intervals, the edge is outn's rise: the low-side gate is
  already at 0 V and the high-side gate still at 0.79 V (the PMOS nearly off) while the receiver
  current lifts outn from 0.04 V to 1.47 V within 1 ns, so the current runs through the high-side
  body diode during the dead time, with PVDD's bond wires adding to the rise. The catch NMOS,
  which should hold the leg low until the high side turns on, was on but saturated: 2 x 100 um
  carry about 56 mA at ss_cold, and the catch PMOS 4 x 100 um about 48 mA, both below the
  receiver's current in overload. The bridge bench with its duty at 0.975 and 0.03 (50 mA and
  58 mA in the receiver, ss_cold, 12 us, measured from 4 us) shows the same edges. The catches now
  take a larger share of the same total width, with their release resistors scaled to keep the
  release time:

  ============================================================ ==================================
  Change                                                       Result (bridge bench at 50 mA and
                                                               58 mA, ss_cold; bounce at ff_cold)
  ============================================================ ==================================
  as before: catch PMOS 4, NMOS 2, of 38 and 12 units          1.654 V and 1.662 V, 0.080 V
  catch PMOS 6, NMOS 3 of the same totals, release resistors   1.494 V and 1.503 V, 0.096 V
  1.8 kohm and 1.9 kohm (chosen)
  the same with the release resistors unchanged                1.356 V and 1.368 V, 0.120 V
  catch PMOS 8, NMOS 4, release resistors 1.35 kohm and        1.341 V and 1.349 V; at 25 mA and
  1.5 kohm                                                     tt, idle own current 375 uA
                                                               against 174 uA and bounce 0.059 V
                                                               against 0.034 V
  ============================================================ ==================================

  With the chosen sizes the bridge bench at 25 mA gives, against before: idle own current 261 uA
  and 174 uA at tt, 451 uA and 317 uA at ff_cold; supply bounce 0.046 V and 0.034 V at tt, 0.070 V
  and 0.051 V at ff_cold; device stress 1.31 V and 1.34 V at tt, 1.33 V and 1.47 V at ss_cold.
  A slower release lets the outgoing catch conduct longer against the incoming main switch, so
  the bounce rises; a larger catch does the same through its size. In the CI run on commit
  2ba66f9 the startup bench gives 1.443 V, 1.467 V, 1.514 V and 1.542 V of device stress after the
  overload (tt, ss_hot, ss_cold, ff_cold) and 0.095 V of supply bounce at ff_cold, against 0.079 V
  before, within the row's 0.1 V; efficiency at 10 mW went from 88.3 % to 87.5 % at tt and from
  87.3 % to 86.0 % at ff_cold.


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
- **Sequencer bench stops at a CLKC edge at crossed corners.** At ff, 1.32 V, -10 C with res and
  cap wcs, and later at fs, 1.08 V, 70 C, the block bench stopped with 'timestep too small' 0.3 ns
  after a CLKC edge while the counter ran, at reltol 1e-4. With 0.13 um channels the clock gate and
  its inverter switched every counter latch within one timestep, and the Newton iterate diverged as
  in the bridge. The 1 pF pin capacitance cleared the first corner and not the second. Both clock
  stages now have 0.5 um channels. Over 45 perturbed runs of the crossed decks (temperature, supply,
  CLKC phase and edge time) the stops fell from 4 to 0. Weak master feedback with a smaller clock
  gate (89 devices) still stopped 3 times and failed to count at the cold slow-PMOS corners.
- **Sequencer bench stops during the supply ramp** (ss, 1.08 V, -10 C, res and cap bcs, at 0.93 us).
  Below threshold the counter and run flip-flop nodes float near mid-supply, and they all clear in
  one timestep once the supply reaches about 0.5 V. PMOS gate capacitors to VDD on q0b, q1b and q2b
  and an NMOS gate capacitor to VSS on run_master start each latch near its cleared state. Over 200
  perturbed ramps (1 us to 4 us, every locked and crossed corner) the stops fell from 8 to 0. The
  capacitors on the qb nodes alone left 1 stop in 90, and 0.5 um channels in the latch inverters 2.
- **Release after EN has fallen** (``sequencer``, row ``sequencer_late_stop``). EN falling with
  CLKC low in the last hold period set run until the next rising CLKC edge: 1210 mV at tt with a
  0.2 ns EN edge, 1092 mV to 1328 mV at the other corners, and in a scratch whole-circuit deck at
  ss_cold (EN low 0.3 us before the release edge, extracted pwm_core) run reached 1.096 V and a
  leg 1.12 V. The clock gate's select joined hold as EN fell, so stopping the clock made a rising
  edge about 1 ns later, before EN had cleared run_master through the release gate, the master's
  input switch and the 2u/1u gate capacitors on run_master and run_master_b. Attempts, with the
  margin from run_master_b rising to the clock's stop edge crossing mid-supply at the four locked
  corners: select's PMOS gated by bias_en, which falls only after enb and only with run low, met
  the row (3.4 mV to 21.8 mV) with about 0.07 ns of margin at ss_cold, and all 30 mismatch samples
  at ss_cold latched; with the select's NMOS lengthened to 0.3u/0.5u as well, its gate coupled enb
  onto the select, which rose 50 ps sooner, and ss_cold latched. A long pull-down on the select in
  the gate's NOR slows the stop edge alone, because every other clock edge comes from CLKC:
  0.5u/1u gave 0.19 ns to 0.27 ns, 0.5u/2u without the bias_en gate 0.38 ns to 0.86 ns, 0.3u/2u
  0.79 ns to 1.59 ns and 0.5u/4u 1.19 ns to 2.33 ns, but the last two stopped with 'timestep too
  small' at a CLKC edge in 2 and 3 of 30 mismatch samples at ss_cold, where the old cell ran all
  30. The cell now has the bias_en gate and a 0.5u/2u pull-down: 0.50 ns (ff_cold) to 1.04 ns
  (ss_hot) of margin, and the row at 2.9, 2.0, 1.1 and 9.7 mV at tt, ss_hot, ss_cold and ff_cold.
  Over 30 mismatch samples each at tt, ss_cold and ff_cold run stayed below 7.1, 1.5 and 12.4 mV,
  with 0, 1 and 1 stops at a counting CLKC edge against 0, 0 and 1 for the old cell. EN falling at
  seven times from 3 ns after the CLKC fall to 10 ns before the release edge, with 0.05 ns to 10
  ns edges, gave at most 4.5 mV over the locked corners (112 runs, none stopped), where the old
  cell latched at every time with edges up to 2 ns. The sequencer bench at the crossed corners
  gave 1.1 mV to 9.5 mV (``make crossed``), and the scratch whole-circuit deck run at most 0.68 mV
  and the legs 0.06 mV at every locked corner. Supply ramps of 0.8 us to 4 us with EN low, then a
  late EN fall, at the locked and crossed corners (147 runs for each cell) stopped once on the
  ramp with the mended cell (ss_cold, 1 us ramp) and twice with the old one (0.85 us and 0.9 us
  ramps), where a run stops at random. Release, stop, bias order and quiet rows did not move, and
  the CI run on commit 394d85c gave the pop at 5.4 mV to 34.3 mV over the ten samples at tt, as
  before the change.

Release transient
-----------------

- **Loop not settled 20 us after EN.** Idle at tt and efficiency at ss_hot and ss_cold printed no
  figure, because their two windows disagreed. A whole-circuit record with the inner nodes saved
  (efficiency, ss_cold) showed two causes besides the loop's own tail.

  ============================================================ ==================================
  Change                                                       Result
  ============================================================ ==================================
  none                                                         in hold int1 at -128 mV and the
                                                               loop filter at 218 mV (0.2 V input),
                                                               1051 mV in the first period
  reset switches 16 um, was 4 um (16.5 kohm to 1.7 kohm at     int1 -2 mV, filter 29 mV, 666 mV in
  ss_cold)                                                     the first period
  the same as transmission gates (8 um n, 16 um p)             filter 65 mV, 804 mV
  carrier servo filter bypassed in hold                        carrier mid-level moves 10 mV after
                                                               release (26 mV before), idle at tt
                                                               settled (pop 5.2 mV), efficiency at
                                                               ss_hot 87.4 %
  servo filter and one more servo resistor bypassed            12 mV after release
  idle and efficiency windows 5 us later (26 us to 36 us)      efficiency at ss_cold 88.2 %
  ============================================================ ==================================

  With 0.2 V of input in hold the input current flows through int1's summing-node switch, so its
  resistance sets how far int1 sits off zero at release. The carrier's mid-level servo overshot by
  25 mV and was still moving 8 us after release, which the loop followed as an offset. After both
  fixes the load power at ss_cold still rose from 9.91 mW to 10.02 mW between the windows at 21 us
  and 26 us, because the loop's slowest closed-loop pole lies near the zero of int2 (Rz C2 about
  5 us at res and cap wcs). With mismatch the idle runs at tt start from -58 mV to -131 mV in the
  first period after release (offsets of the comparator and the carrier), overshoot to +40 mV to
  +59 mV and decay with about 2.2 us, so their offset windows still differed by 0.7 mV to 3 mV at
  21 us and 26 us. Idle and efficiency therefore take their windows from 26 us.
- **Pop over mismatch.** The largest ten-period mean after EN is 5.2 mV at tt without mismatch, and
  7.3 mV to 31.6 mV over the first six mismatch samples, against 20 mV. The stronger reset switches
  and the carrier fix did not lower the worst sample (31.6 mV before and after). It comes from the
  loop's overshoot after release, and its size follows the comparator and carrier offsets that the
  loop filter has to take up, so the next step is a smaller comparator offset or a hold that lets
  the loop filter settle on them before the bridge is released.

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

- **What the stop is.** With ``set ngdebug`` in the start-up file, ngspice prints "node vdd_wire
  is nan" at every retry after the first failed step, so the whole solution is NaN and no smaller
  step can recover. The node in the message is only the first unknown in ngspice's order. On the
  bridge bench at ff_cold (36 mA, reltol 1e-3, 25 ns largest step) the stop falls at the same
  point, 0.3 ns into an input edge, with itl4 at 5 or 50, gmin 1e-10, rshunt 1e9, relaxed abstol
  and vntol, and KLU. Only method=trap, maxord=1 and smaller steps moved it. A single PSP or rppd
  device driven with random terminal voltages up to 300 V at ss and ff evaluates without a NaN, so
  the NaN comes from a Newton iterate that diverges when one step spans a fast switching event,
  not from one device at a bad bias.
- **Where it starts.** A harsher bridge bench drives the input from a triangle through two
  inverters, so every edge starts inside a step rather than at a source breakpoint. At reltol
  1e-3 all 18 runs (tt, ss_cold, ff_cold, six load currents, 10 us each) stopped within the first
  few edges. Bisection on that bench, counting runs that reached 10 us:

  ========================================================== =======
  Bridge content (bond-wire supplies unless noted)            Ran
  ========================================================== =======
  input stage and command gates only                          18/18
  plus non-overlap gates and tapered drivers, no switches     7/18
  the same on ideal supplies                                  17/18
  the same with the non-overlap feedback opened               15/18
  whole bridge                                                0/18
  whole bridge on ideal supplies                              10/18
  whole bridge, catch removed                                 0/18
  whole bridge, switches eight times smaller                  0/18
  whole bridge, 200 ohm across each bond wire                 0/18
  whole bridge, 1 ohm between VSS and PVSS                    0/18
  whole bridge, 100 pF damped VDD decoupling                  0/18
  whole bridge, gate resistance of the model removed          0/18
  whole bridge, 10 Mohm on each stack node                    0/18
  each device group in turn on ngspice's level-1 MOS          0 to 2/18
  every device on ngspice's level-1 MOS                       18/18
  ========================================================== =======

  No single structure carries the stop. The driver chain on bond-wire supplies is the smallest
  part that shows it, and it needs the kit's PSP devices, which have no voltage limiting.

- **What holds.** Step control near the edges. On the triangle bench (18 runs of 10 us):

  ========================================================== ======= ==============
  Options                                                     Ran     CPU, 180 us
  ========================================================== ======= ==============
  reltol 1e-3                                                 0/18
  reltol 1e-3, 1 ns largest step                              6/18    563 s
  reltol 1e-4                                                 9/18    750 s
  reltol 1e-3 with the edge probes (trtol 1)                  3/18    454 s
  the same with xtrtol 7                                      0/18
  reltol 5e-4 with the edge probes                            14/18   768 s
  reltol 2e-4 with the edge probes                            17/18   1041 s
  reltol 1e-4 with the edge probes                            18/18   1835 s
  ========================================================== ======= ==============

  The whole circuit at tt with the sequencer (idle, 31 us) ran to its end at reltol 1e-4, 2e-4 and
  1e-3 with the edge probes, in 869 s, 684 s and 461 s of wall time on a loaded machine, and the
  offset windows of the three runs agreed within 0.02 mV. Four further runs at reltol 1e-3 stopped
  0.3 ns after a CLKC edge while the sequencer counted (with or without the probes, xtrtol 7, or a
  20 ns largest step), and the sequencer block bench stops the same way at reltol 1e-4 at the
  crossed corner ff, 1.32 V, -10 C, res and cap wcs. The benches therefore keep reltol 1e-4 with
  the edge probes, and every pin now carries 1 pF of pad capacitance, which also rounds the
  corners of the ideal source edges.
- **Whole-circuit runs stay slow.** At reltol 1e-4 with the edge probes the idle run at tt takes
  about 1,630 timepoints a microsecond after settling: about 500 at each bridge edge, about 200 at
  each CLKC edge and 200 at the 5 ns largest step in between. That is about 25 s of CPU a
  microsecond against the 4 s aimed at. Slowing the legs to about 1 ns did not lower the bridge
  bench's cost (198 s before, 164 s to 189 s after), and lumping the decoupling saved 2 %.

Settling and overload recovery
------------------------------

- **Unity-gain frequency of 95.2 kHz at ss_cold** (``model``). Above int2's zero the loop's
  unity-gain frequency goes as Rz/(R2 C1). Rz of 300 kohm with C2 of 2 x 8 pF and C1 of
  2 x 13.5 pF gave 106 kHz to 111 kHz, above the 110 kHz budget at ff_cold. Rz of 320 kohm with C1
  of 2 x 15 pF gives 102.6 kHz to 106.3 kHz and a loop phase margin of 67.5 to 71.9 deg. Noise and
  both integrators' phase margins held (9.34 uVrms at tt, 10.79 uVrms at ss_hot).
- **Overload undershoot of 50 mV and recovery in 16 us in the loop model** (tt, 0.3 of full scale
  with 1.5 x full scale from 30 us to 50 us, run on a scratch copy of the model; 61 mV and 19 us at
  ss_hot, 79 mV and 20 us at ss_cold, 35 mV and 14 us at ff_cold). int2 wound up to its clamp
  (0.44 V at tt), about four times its largest normal swing. To cancel that through Rz, int1 must
  reach the clamp voltage times R2/Rz, 0.86 V, past its own 0.55 V clamp. In the model an int2
  clamp of 0.25 V gave 7 us, an int1 clamp of 0.3 V gave 22 us, and Rz 1.2 times larger gave
  15 us at 113 kHz. Rz is now 0.8 R2 and int2's clamps use 0.5 um channels (0.35 V at tt), which
  gave 8 us to 9 us and at most 6.7 mV of undershoot in the model.
- **Recovery in 18.5 us on transistors** (``startup``, tt, schematic, with the cells above; settling
  after release 16.5 us, undershoot 93 mV). The same bench on the earlier cells gave 19.5 us and
  69 mV, and its final-window check failed. int2's clamps sit across the whole Rz and C2 branch,
  so during the overload Rz carries no current and C2 charges to the clamp voltage (375 mV at the
  end of the overload, still rising). int1 then slews about 1 V through the larger C1 and
  overshoots, and the undershoot decays with the slow closed-loop pair at about 0.26 per us. The
  model clamps int2's output and leaves C2 near zero, so it predicted 8 us and 3.8 mV and can't be
  used to size for recovery until its clamp matches the circuit. In the CI run on commit 637f2c1
  recovery took 15.5 us at ff_cold, and at ss_hot and ss_cold the output was still 20 mV and
  26 mV low 15 us to 25 us after the overload, so the bench printed no figure there.
- **Clamps across C2 alone** (third attempt at recovery). int2's clamps now go from the zero node
  to the output, gated by the opposite output as before. In a block transient of int2 at tt
  (0.25 V into R2 for 20 us, then -0.05 V) C2 held 383 mV at the end of the overload with the old
  clamps and 64 mV with the new ones, and 1 us after the input reversed the output had moved
  0.49 V with the new clamps against 0.13 V with the old.
  On the whole circuit (``startup``, schematic, before the final hint change) recovery took
  15.5 us at tt, 18.5 us at ss_hot and 18.5 us at ss_cold, with settling after release of 12.5 us
  to 16.5 us, so every corner now prints a figure within the row's 20 us. The 15 us budget is
  still missed: after the overload the output undershoots by 24.5 mV at ss_hot and the rest decays
  with a time constant of about 6.5 us, the slow closed-loop pole beside int2's zero. Moving that
  pole is a change of the loop filter, left for later.
- **Tone settling check.** The tone bench fitted the fundamental freely (offset, phase and four
  harmonics) over each half of its 100 us window and wanted the two within a tenth of the THD
  limit (0.03 %). It found 0.28 % on commit 7bfd73b and 0.25 % on commit 637f2c1 (0.79607 V then
  0.79805 V). Two causes were found. First, a real tail: on the record of the CI run on commit
  637f2c1 (tt, schematic, EN at 1 us) the residual of a fit over 41 us to 121 us, averaged over
  5 us, is +1.49 mV from 20 us to 25 us of the record, then +0.72 mV, +0.48 mV and +0.22 mV, and
  at most 0.03 mV from 40 us on. The tone bench therefore runs to 141 us and takes its window from 40 us
  after EN. Second, the free fits over half a period are ill-conditioned, the fault already found
  in the agree bench: on the record of the 141 us run with the clamps across C2 (tt, schematic,
  working tree before the final hint change), whose residual stays within 0.06 mV in every 5 us
  from 35 us on, the free half fits still differed by 0.82 %. Each half now fits the amplitude
  alone, with the phase and offset of a plain sine over the whole period, as the agree bench
  does. On that record the halves then agree within 0.02 %, and the THD is -51.8 dB; on the
  637f2c1 record the same check, with its window from 21 us, still finds the tail (0.31 %). The
  fits were run from a scratch script with ``varpwm.measure``, which is not kept.
- **Pop over mismatch, third attempt.** With the cells above the pop at tt is 5.0 mV without
  mismatch and 6.2 mV to 30.2 mV over the ten samples (``idle``, schematic), with samples 1, 3 and
  5 above 20 mV, against 7.3 mV to 31.6 mV before. The faster loop did not lower the worst samples,
  so the pop stays pending until the comparator and carrier offsets that the loop must take up
  after release are smaller.

Step hint and solver settings
-----------------------------

The edge probes of the first whole circuit held every run at reltol 1e-4, but as XSPICE devices
they cut trtol to 1, and idle at tt cost about 6,400 Newton iterations a simulated microsecond.
The step hint replaces them. All runs below are the idle deck, 41 us with EN at 1 us, on the
schematic with the analog decoupling in place, one ngspice thread each, eight runs sharing the
machine, so the CPU seconds are those of a loaded machine. A given deck stops at the same time in
every run (the idle bench stopped sample 2 at 9.26294 us exactly as the sweep did), but any change
of the circuit, the deck or a pause moves the stops, so a stop proves a setting weak and a run to
the end proves little alone.

============================================================ =========================================
Setting                                                      Result
============================================================ =========================================
edge probes, trtol 1, no hint (as landed)                    tt to the end, 6,390 iterations and
                                                             2,100 timepoints a us, 1,093 s
no probes, no hint, trtol 7                                  tt stop at 9.25 us
hint tanh(x/5 mV) on the first-stage difference x, no        ss_cold to the end in 676 s (3,680
probes, trtol 7                                              iterations a us over the whole run);
                                                             tt slower than as landed, ended
                                                             unfinished after 30 minutes
the same hint 2 V above ground                               first 5 us over 5 minutes at tt
the same, held flat while EN is low                          tt and ff_cold past 35 us, then ff_cold
                                                             stop at 37.7 us; ss_cold stop at
                                                             12.75 us, ss_hot stop at 22.3 us;
                                                             tt 4,080 iterations and 1,200 points a
                                                             us after settling
the same, 10 mV wide                                         tt stop at 19.7 us
the same, 10 ns largest step                                 tt stop at 8.73 us
the same with the edge probes and xtrtol 7                   ss_cold stop at 8.75 us
hint centred on zero, held flat while EN is low              ss_cold and ss_hot to the end, 4,030
                                                             and 3,940 iterations a us after
                                                             settling; in the sweep every corner
                                                             and seven samples to the end, samples
                                                             2, 4 and 8 stopped (9.26 us, 35.75 us,
                                                             9.74 us); the delay deck stopped at
                                                             ss_cold (66.97 us)
edge probes and trtol 1, no hint, sample 2, with and         stop at 12.24 us and 12.25 us
without the analog decoupling
the same hint and sample 2 with the integrators as they      stop at 17.25 us (sample 8 at 21.75 us)
stood before the settling change
sin(x/2 mV) exp(-(x/20 mV)^2), held flat while EN is low     samples 2 and 8 to the end, 5,360 and
                                                             5,340 iterations and 1,660 points a us
                                                             over the whole run (chosen)
the chosen hint and chgtol 1e-13, with the clamps across C2  tt to 31 us, 4,820 iterations and
alone                                                        1,455 points a us from 15 us to 31 us,
                                                             about 15 % fewer than the chosen
                                                             setting; not swept, so not taken
the chosen hint and abstol 1e-10, with the clamps across C2  ended by hand at 20 us to free the
alone                                                        cores, no figure
the chosen hint, startup deck at every corner, clamps across  ff_cold stop at 83.24 us, 0.24 us
C2 alone                                                     after EN fell; tt, ss_hot and
                                                             ss_cold to the end
the same hint held flat while bias_en is low instead of EN   see the sweep table (chosen before)
============================================================ =========================================

Further settings on the hint held by bias_en, each one run from the CI record's idle deck of
commit 50536d8 (tt unless named, EN at 1 us), measured from 8 us to 14 us, all with gear,
reltol 1e-4 and xtrtol 7. Timepoints are ngspice's transient timepoints, rejected ones included,
as in the sweep table:

============================================================ =========================================
Setting                                                      Iterations and timepoints a us
============================================================ =========================================
as swept on commit 50536d8                                   5,790 and 1,790
chgtol 1e-13                                                 4,880 and 1,470
abstol 1e-10, vntol 1e-5                                     5,570 and 1,790
KLU                                                          5,790 and 1,790 (chosen, see the sweep
                                                             table)
KLU, chgtol 1e-13                                            4,860 (tt), 5,060 (ss_cold), 5,080
                                                             (ff_cold)
KLU, chgtol 1e-12                                            3,830 (tt), 3,770 (ss_cold), 4,050
                                                             (ff_cold)
KLU, chgtol 1e-12, hint capacitor 10 nF                      4,300 (tt), 4,240 (ss_cold), 4,510
                                                             (ff_cold); stops, see below
KLU, chgtol 1e-11, hint capacitor 100 nF                     3,700 (tt)
============================================================ =========================================

- **chgtol and the hint.** The truncation tolerance of a charge is reltol times the larger of the
  charge and chgtol. With chgtol at 1e-12 and the hint's 100 pF, the hint's own tolerance was
  loosened wherever its charge fell below 1 pC, that is within 10 mV of zero, which is where it
  must hold the step short; that is part of the 3,830. A 10 nF hint capacitor puts the hint back
  under its relative tolerance everywhere but within 0.1 mV of zero, as 100 pF did with the
  default chgtol, so only the small nodes of the circuit gain.
- **chgtol 1e-12 stopped at source edges.** KLU, chgtol 1e-12 and the 10 nF hint (commit 616271c)
  ran the sweep's idle deck to 41 us at all four corners (3,780 to 4,370 iterations and 15 s to
  18 s of CPU a microsecond), but the startup bench stopped at ff_cold at 87.5006 us, 0.6 ns into
  the rising CLKC edge 1.5 us after EN rose again, while the sequencer counted ('trouble with node
  vdd_bond'); ss_cold ran to the end. A second isolated node of the same kind, oscillating while
  CLKC and the sequencer's slowed clock cross mid-supply and held flat once the clock stops, then
  let the startup bench at tt stop at 86.0006 us, 0.6 ns into EN's second rise. The bridge bench,
  which had taken the same options so that the sweep's 100 us bridge runs would test them, stopped
  at tt at 90.2 us ('trouble with node vdd_wire', the bench's bonded VDD, which has no decoupling
  there), while ss_hot and ff_cold ran to the end; single 100 us runs of that deck with chgtol
  alone, with the project's options alone, with KLU alone, with both on the bridge as it was before
  the catch change, and with both and without KLU at duty 0.5 and 0.65 at tt and 0.5 at ss_hot
  all ran to the end. Each stop falls
  within a 1 ns source ramp, where the step grows from the breakpoint while the logic it drives
  switches, and the hint does not reach those edges. So chgtol stays at its default, the hint at
  100 pF, and the whole-circuit decks keep KLU alone, which follows the default solver's Newton
  path; the bridge bench keeps the project's options. KLU alone ran the startup deck at ff_cold
  to the end (supply bounce 0.095 V, device stress 1.54 V, recovery 13.5 us), and so did KLU with
  chgtol 1e-13 and a 1 nF hint, which was not swept. The sweep table, which ``make sweep`` writes
  from the present setting's runs, does not hold the runs of this paragraph; their figures are the
  ones given here.
- **Speed figures of a stopped run.** ngspice writes 'timestep too small' to stderr, and the speed
  bench read only stdout, so on commit bf50a4d the landed settings' run, stopped at 10.76 us,
  printed 3,137 iterations a microsecond as if it had ended. The bench reads both now, as the
  sweep does, and the agree bench and the efficiency curve also fail on a stop.
- **Count bench to its end.** ``make count`` on commit e4676ab at tt (-0.5, 0 and +0.5 of full
  scale) ended each run near 73.8 us of 75 us with 'time reversal in Icarus Shim VPI': ngspice
  rejected a step after d_cosim had already advanced the counter past it. Not yet traced or fixed;
  the count rows stay open.
- **Hint near zero.** Near zero charge the truncation tolerance of the hint's capacitor falls to
  chgtol, and with EN low the unbiased first stage rests at zero difference, so the first hint cut
  every step on microvolt glitches while EN was low. The hint is now held flat while EN is low.
- **Hint held by EN.** When EN falls the loop runs on until the sequencer stops the legs at the
  next carrier edge, but the hint held by EN went flat at once, so the comparator's last edges ran
  without it. The startup deck stopped there at ff_cold, 0.24 us after EN fell, with 'timestep
  too small' at the bonded VDD node. The hint is now held by the sequencer's bias_en, which falls
  only after the legs have stopped.
- **Hint lifted to 2 V.** The lift made the tolerance a hundred times looser at the crossing. At the
  ss_cold stop the accepted steps were still 1.4 ns to 2 ns while the comparator's output-stage
  input slewed at 0.1 V/ns and the output had just started to move, so the lift was removed.
- **Why the tanh hint stopped.** A record of sample 2 up to its stop shows the last accepted step
  at 4.3 ns, while the first-stage difference x moved from -22 mV to -12.7 mV at 2.2 mV/ns and the
  input of the comparator's output stage had already left its rail (25 mV, then 98 mV). The tanh
  of 5 mV was still within 1.2 % of its rail, so it did not shorten that step, and the next one
  diverged. The output stage starts to move about 20 mV before the first stage crosses, so the
  hint must hold the steps short over a few tens of millivolts of x, not a few. A sine of x under
  a Gaussian window does that, at the cost of about 40 % more iterations than the tanh.
- **Where the points go.** With the zero-centred hint about 870 points a microsecond are accepted
  at ss_cold after settling: about 280 at each comparator edge, most of them 10 ps to 20 ps steps
  while the legs and their drivers switch, about 80 at each CLKC edge and 160 in the 5 ns steps
  between. About a quarter of all attempted points are rejected. The hint itself adds few points,
  and the bridge's own switching sets most of the cost.

Loop model and test counter
---------------------------

- **Phase margin from the ripple slope.** The first linearised loop added the loop filter's ripple
  slope to the carrier's in the PWM gain, which put the loop gain 13 % below what a sine injected
  into the time-domain model gave. The PWM gain now comes from how the ripple at the two crossings
  moves with duty. With that, the injected loop gain agreed within 0.01 % in magnitude and 0.4
  degrees in phase from 30 kHz to 200 kHz on the nominal coefficients, except 1.1 % and 2.4 degrees
  at 133 kHz. The injection ran on a scratch copy of the model and is not part of the project.
- **Fundamental fitted over a quarter period.** The agree bench checks that the tone has settled by
  fitting each half of its 52 carrier periods, a quarter of the 10 kHz period each. Fitted freely
  (offset, phase and harmonics), the halves were ill-conditioned. With four harmonics the halves
  of a settled model record differed by 1.2 dB, and with two harmonics those of the transistor
  record at tt (first ``agree_full`` run) differed by 0.93 dB, because that half lies around the
  tone's peak, where the offset and the amplitude trade against each other. Harmonics fitted over
  the whole window also take up an amplitude that still moves. Each half now fits the amplitude
  alone, with the phase and offset of a plain sine fitted over the whole window. The halves of the
  same transistor record then agree within 0.004 dB, and a tone whose amplitude grows by 5 % over
  80 us is still caught (``tests/test_coefficients.py``).
- **Routing tracks.** The stock ihp-sg13g2 platform lays Metal1 tracks at 0.48 um and Metal2 at
  0.42 um, against the technology's 0.42 um horizontal and 0.48 um vertical pitch, so the router
  saw 387 of 576 cells as unique and took 354 s. The flow now sets its own tracks (flow/tracks.tcl),
  which gave 52 unique cells and 108 s.

Layout of pwm_core
------------------

These were met while drawing the core, and the figures are from signoff's DRC, LVS and extraction
of ``layout/pwm_core.py``.

- **NBL.a and NBL.b in the comparator.** One NWell box over both PMOS rows and the well taps failed
  the buried-layer rules. The kit's deck generates its own nBuLay under any NWell wider than 3 um
  in both directions, and that layer clashed with the nBuLay that each ntap1 PCell draws. The well
  is now a 1.62 um band over the PMOS rows with a 1.48 um strip up to each tap, and the taps are
  3.5 um apart for their buried layer's spacing.
- **M2.d (Metal2 area at least 0.144 um2) at the supply jogs.** The kit's via stack from Metal1 to
  Metal3 draws a Metal2 pad of 0.29 um by 0.2 um for each via. The two jogs that take vdd and vss
  from the array's buses to the comparator's rails now add a 0.4 um by 0.6 um Metal2 patch.
- **Schematic fingers unlike the layout.** The schematic gave the input pair (8 um) and the
  output pull-down (2 um) one finger each, while the layout draws them as two fingers, because the
  pair is common-centroid (cn, cp, cp, cn) and the pull-down sits in the row of 1 um units. LVS
  matched, because netgen merges parallel fingers, but the schematic then modelled other finger
  widths than the extracted core. Both now carry ng=2, which moves the schematic's delay at tt from
  3.00 ns to 2.84 ns (rising) and from 4.04 ns to 4.07 ns (falling), and LVS still matches.
- **Step hint lost on the extracted core.** Every whole-circuit deck failed its operating point
  ('singular matrix: check node xdut.xcore.xcmp.load_p') on the first extracted netlist. The hint
  read the comparator's first-stage outputs as ``xcmp.load_p`` and ``xcmp.load_n``, which are
  ``xcmp_load_p`` and ``xcmp_load_n`` in the flat extracted netlist, so ngspice made a new floating
  node for each. pwm_cmp now brings both outputs out as ports, so they are nets of pwm_core
  (``load_p`` and ``load_n``) under the same names in the schematic and in the extraction, and the
  layout labels them in the top cell.
- **Idle run of mismatch sample 2 stopped on the extracted core.** The robustness sweep on commit
  d6b769c (extracted core, sine hint alone, 41 us idle runs) ran 13 of 14 runs to their end and
  stopped sample 2 at 30.754 us ('timestep too small', trouble with node vdd_bond), and the CI
  idle deck of that sample stopped at the same time. Its steps were 0.15 ns to 0.25 ns, set by the
  hint, and the comparator output was leaving its rail at 0.74 V/ns when Newton diverged. The
  first-stage difference was -4.1 mV there, inside the hint's window, but at the sine's peak
  (-3.14 mV), where the sine's third derivative and so its truncation error vanish. The other
  samples and corners ran at 5,180 to 5,600 iterations a microsecond, as on the schematic. Each
  attempt below is one 41 us run of sample 2 and one of sample 9 from the same netlists, with the
  cost of sample 9 against 224,658 iterations and 70,071 points unchanged.

  ============================================================ ======================== ==============
  Attempt                                                      Sample 2                 Sample 9
  ============================================================ ======================== ==============
  cosine of the same argument and window on a second node      end at 41 us             +3.3 % iter.
  second sine of x/0.5 mV in a 6 mV window                     end at 41 us             +30 % iter.
  sine of the comparator output, 0.1 V scale, 0.4 V window      stop at 1.0 us (EN edge) +5.8 % iter.
  ============================================================ ======================== ==============

  The cosine node is taken. The sweep on commit 84a2e32 with it ran all 14 idle runs (four
  corners and the ten samples, extracted core) to their end at 5,350 to 5,780 iterations a
  microsecond (``doc/sweep.rst``).
