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

``make crossed`` runs ``design/crossed.py`` with ``design/crossed.toml``. The runs below took 48 CPU
minutes from 2026-12-20 11:27 to 11:52, on commit fb89887.

=================================== ============ ========= ========= ============== ============== ========== ========= ========== =========
Figure                              Limit        Unit      ff_lv_hot ss_lv_cold_bcs ff_hv_cold_wcs sf_lv_cold sf_lv_hot fs_lv_cold fs_lv_hot
=================================== ============ ========= ========= ============== ============== ========== ========= ========== =========
``noise.in_uvrms``                  at most 12   uVrms     10.07     8.523          8.6            8.615      10.27     8.584      10.68
``int1_loop.dm_pm_deg``             at least 55  deg       86.67     84.37          102.8          93.03      86.33     92.71      85.07
``int1_loop.cm_pm_deg``             at least 45  deg       68.58     67.03          79.62          72.83      68.39     72.73      68.76
``int2_loop.dm_pm_deg``             at least 55  deg       84.35     82.89          89.82          86.23      84.73     85.8       84.28
``int2_loop.cm_pm_deg``             at least 45  deg       77.06     74.63          87.38          79.89      76.4      80.26      76.5
``carrier.overshoot_pct``           at most 25   %         9.83      9.873          10.08          9.975      9.836     9.943      9.79
``carrier.startup_us``              at most 20   us        9         8              9              9          9         9          9
``pwm_cmp.delay_max_ns``            at most 5    ns        4.364     4.644          4.339          3.869      4.139     3.783      3.795
``bridge.dead_time_ns``             at most 3    ns        1.724     1.855          1.547          1.814      1.87      1.737      1.763
``bridge.supply_bounce_v``          at most 0.1  V         0.03443   0.02544        0.05797        0.02677    0.02867   0.02558    0.02723
``bridge.device_stress_v``          at most 1.65 V         1.206     1.535          1.442          1.364      1.3       1.303      1.242
``bridge.edge_max_ns``              at most 2    ns        1.03      1.06           0.82           1.12       1.09      1.03       1.08
``bridge.edge_min_ns``              at least 0.5 ns        0.61      0.57           0.63           0.56       0.58      0.6        0.62
``sequencer.release_periods``       exactly 8    periods   8         8              8              8          8         8          8
``sequencer.stop_delay_ns``         at most 1000 ns        900.6     900.8          900.4          900.7      900.7     900.7      900.7
``sequencer.bias_after_run_ns``     at least 0   ns        0.45      0.69           0.32           0.55       0.55      0.58       0.58
``sequencer.toggles_after_release`` at most 0    crossings 0         0              0              0          0         0          0
=================================== ============ ========= ========= ============== ============== ========== ========= ========== =========

Misses
------

Every figure met its limit at every crossed corner.

Failed runs
-----------

Every run printed its figures.
