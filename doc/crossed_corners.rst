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

``make crossed`` runs ``design/crossed.py`` with ``design/crossed.toml``. The runs below took 49 CPU
minutes from 2026-12-20 05:12 to 06:11, on commit 9fe33e3.

=================================== ============ ========= ========= ============== ============== ========== ========= ========== ==========
Figure                              Limit        Unit      ff_lv_hot ss_lv_cold_bcs ff_hv_cold_wcs sf_lv_cold sf_lv_hot fs_lv_cold fs_lv_hot
=================================== ============ ========= ========= ============== ============== ========== ========= ========== ==========
``noise.in_uvrms``                  at most 12   uVrms     10.07     8.523          8.6            8.615      10.27     8.584      10.68
``int1_loop.dm_pm_deg``             at least 55  deg       86.82     84.54          103            93.21      86.48     92.88      85.2
``int1_loop.cm_pm_deg``             at least 45  deg       68.64     67.09          79.69          72.89      68.45     72.79      68.82
``int2_loop.dm_pm_deg``             at least 55  deg       84.93     83.54          90.6           86.93      85.3      86.5       84.85
``int2_loop.cm_pm_deg``             at least 45  deg       77.09     74.66          87.41          79.92      76.42     80.29      76.52
``carrier.overshoot_pct``           at most 25   %         9.828     9.87           10.07          9.964      9.822     9.935      9.779
``carrier.startup_us``              at most 20   us        5         4              6              5          5         5          5
``pwm_cmp.delay_max_ns``            at most 5    ns        4.364     4.644          4.339          3.869      4.139     3.783      3.795
``bridge.dead_time_ns``             at most 3    ns        1.742     1.862          1.575          1.827      1.888     1.747      1.776
``bridge.supply_bounce_v``          at most 0.1  V         0.05669   0.03547        0.09435        0.04321    0.04647   0.04158    0.04488
``bridge.device_stress_v``          at most 1.65 V         1.205     1.536          1.441          1.364      1.3       1.304      1.244
``bridge.edge_max_ns``              at most 2    ns        1.03      1.06           0.84           1.12       1.09      1.03       1.08
``bridge.edge_min_ns``              at least 0.5 ns        0.62      0.57           0.63           0.56       0.58      0.6        0.62
``sequencer.release_periods``       exactly 8    periods   8         8              8              8          8         8          **failed**
``sequencer.stop_delay_ns``         at most 1000 ns        900.5     900.7          900.3          900.6      900.6     900.6      **failed**
``sequencer.bias_after_run_ns``     at least 0   ns        0.37      0.57           0.27           0.47       0.46      0.47       **failed**
``sequencer.toggles_after_release`` at most 0    crossings 0         0              0              0          0         0          **failed**
=================================== ============ ========= ========= ============== ============== ========== ========= ========== ==========

Misses
------

- ``sequencer.release_periods`` at fs_lv_hot: the run failed, limit exactly 8 periods
- ``sequencer.stop_delay_ns`` at fs_lv_hot: the run failed, limit at most 1000 ns
- ``sequencer.bias_after_run_ns`` at fs_lv_hot: the run failed, limit at least 0 ns
- ``sequencer.toggles_after_release`` at fs_lv_hot: the run failed, limit at most 0 crossings

Failed runs
-----------

- sequencer at fs_lv_hot: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.20003e-05,
  timestep = 2.5e-20: trouble with node "clkc", run simulation(s) aborted and 1 more; see
  build/signoff/crossed/sequencer.fs_lv_hot/spec/sequencer/fs_lv_hot/run.log
