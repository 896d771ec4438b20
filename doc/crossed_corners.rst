Crossed corners
===============

The locked corners (tt, ss_hot, ss_cold, ff_cold) move process, supply and temperature together. We
also run every block testbench once at 7 crossed corners, where they move apart, to see how much
margin each block keeps there. These corners are not sign-off corners and are not run in CI. Every
run is on the schematic, and the PVDD parameter always equals VDD.

- ff_lv_hot: ff, 1.08 V, 70 C, res, cap and hbt typical
- ss_lv_cold_bcs: ss, 1.08 V, -10 C, res bcs, cap bcs, the rest typical
- ff_hv_cold_wcs: ff, 1.32 V, -10 C, res wcs, cap wcs, the rest typical
- sf_lv_cold: sf, 1.08 V, -10 C, res, cap and hbt typical
- sf_lv_hot: sf, 1.08 V, 70 C, res, cap and hbt typical
- fs_lv_cold: fs, 1.08 V, -10 C, res, cap and hbt typical
- fs_lv_hot: fs, 1.08 V, 70 C, res, cap and hbt typical

The limits are those of the rows in ``signoff/varpwm.toml`` and ``signoff/varpwm.limits.toml`` whose
figure the bench prints. Where a bench prints a figure more than once, the table gives the value
nearest its limit. Values in bold miss the limit.

``make crossed`` runs ``design/crossed.py`` with ``design/crossed.toml``. The runs below took 50 CPU
minutes from 2026-12-20 05:12 to 05:37, on commit d7adf6f with local changes in
``benches/board.inc``, ``benches/bridge.sp``, ``benches/count.sp``, ``benches/counter.inc``,
``benches/delay.sp``, ``benches/efficiency.sp``, ``benches/idle.sp``, ``benches/int1_loop.sp``,
``benches/int2_loop.sp``, ``benches/noise.sp``, ``benches/sequencer.sp``, ``benches/startup.sp``,
``benches/tone.sp``, ``cells/bridge.spice``, ``cells/int1.spice``, ``cells/int2.spice``,
``cells/sequencer.spice``, ``cells/varpwm.spice``.

The bridge netlist or testbench changed while its runs went on, so the runs fall into 2 versions, in
this order: (1) ff_lv_hot, ss_lv_cold_bcs, ff_hv_cold_wcs, sf_lv_cold; (2) sf_lv_hot, fs_lv_cold,
fs_lv_hot.

=================================== ============ ========= ========= ============== ============== ========== ========= ========== =========
Figure                              Limit        Unit      ff_lv_hot ss_lv_cold_bcs ff_hv_cold_wcs sf_lv_cold sf_lv_hot fs_lv_cold fs_lv_hot
=================================== ============ ========= ========= ============== ============== ========== ========= ========== =========
``noise.in_uvrms``                  at most 12   uVrms     10.07     8.523          8.6            8.615      10.27     8.584      10.68
``int1_loop.dm_pm_deg``             at least 55  deg       86.82     84.54          103            93.21      86.48     92.88      85.2
``int1_loop.cm_pm_deg``             at least 45  deg       68.64     67.09          79.69          72.89      68.45     72.79      68.82
``int2_loop.dm_pm_deg``             at least 55  deg       85.12     83.74          90.84          87.15      85.48     86.71      85.02
``int2_loop.cm_pm_deg``             at least 45  deg       77.09     74.65          87.41          79.91      76.42     80.29      76.52
``carrier.overshoot_pct``           at most 25   %         9.828     9.87           10.07          9.964      9.822     9.935      9.779
``carrier.startup_us``              at most 20   us        5         4              6              5          5         5          5
``pwm_cmp.delay_max_ns``            at most 5    ns        4.364     4.644          4.339          3.869      4.139     3.783      3.795
``bridge.dead_time_ns``             at most 3    ns        1.821     2.442          1.238          2.284      1.888     1.747      1.776
``bridge.supply_bounce_v``          at most 0.1  V         0.05766   0.03521        0.09198        0.04315    0.04647   0.04158    0.04488
``bridge.device_stress_v``          at most 1.65 V         1.214     1.299          1.448          1.234      1.3       1.304      1.244
``bridge.edge_max_ns``              at most 2    ns        1.45      1.92           0.77           1.79       1.09      1.03       1.08
``bridge.edge_min_ns``              at least 0.5 ns        0.76      1.01           0.54           0.76       0.58      0.6        0.62
``sequencer.release_periods``       exactly 8    periods   8         8              **failed**     8          8         8          8
``sequencer.stop_delay_ns``         at most 1000 ns        900.5     900.7          **failed**     900.6      900.6     900.6      900.5
``sequencer.bias_after_run_ns``     at least 0   ns        0.37      0.56           **failed**     0.47       0.46      0.47       0.47
``sequencer.toggles_after_release`` at most 0    crossings 0         0              **failed**     0          0         0          0
=================================== ============ ========= ========= ============== ============== ========== ========= ========== =========

Misses
------

- ``sequencer.release_periods`` at ff_hv_cold_wcs: the run failed, limit exactly 8 periods
- ``sequencer.stop_delay_ns`` at ff_hv_cold_wcs: the run failed, limit at most 1000 ns
- ``sequencer.bias_after_run_ns`` at ff_hv_cold_wcs: the run failed, limit at least 0 ns
- ``sequencer.toggles_after_release`` at ff_hv_cold_wcs: the run failed, limit at most 0 crossings

Failed runs
-----------

- sequencer at ff_hv_cold_wcs: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.95003e-05,
  timestep = 2.5e-20: trouble with node "clkc", run simulation(s) aborted and 1 more; see
  build/signoff/crossed/sequencer.ff_hv_cold_wcs/spec/sequencer/ff_hv_cold_wcs/run.log
