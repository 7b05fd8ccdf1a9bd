Crossings of the ranges
=======================

The lock's three corners put the slow process with the low supply and the cold end, and the fast process with the high supply and the hot end. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them. The run is ``make crossings`` (scripts/crossings.py on crossings/davrin_crossings.toml, which adds these corners to signoff/davrin.toml), made once outside CI with davrin_core drawn and extracted (capacitance only) and the bias, gain and output stages from their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1v7_m40
     - ss
     - 1.7 V
     - -40 C
     - typical
   * - ff_1v7_85
     - ff
     - 1.7 V
     - 85 C
     - typical
   * - ss_rc_low
     - ss
     - 1.7 V
     - -40 C
     - low
   * - ff_rc_high
     - ff
     - 1.9 V
     - 85 C
     - high

Every block kept working at every crossing, and every row that holds there was met. The only rows that ``signoff sim`` reported as missed are function_tt at ss_rc_low (8.51 MOhm) and at ff_rc_high (11.52 MOhm). That row holds the absolute transimpedance at the typical corner only, because the resistors' corner moves Rf by 15 %, and at both crossings the transimpedance stays within 0.035 % of the network's own resistance (the function row's 2 %). The overload at ss_1v7_m40 and 30 pF leaves vout's band three times, which overload_ring allows, and recovers in 27.7 us. So nothing was mended for the crossings, and nothing went to signoff/pending.

The table below is what ``make crossings`` printed at commit 593c14a (the fault patch of c02000c came during the run and changes no circuit), on the circuit with the input pair on its own tail well, the upper input clamp and 13 pF from vbp to vdd. The small-signal benches in it take their operating point from a seeded power-up, as in signoff/davrin.toml.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Rows missed
   * - startup
     - ss_1v7_m40
     - ready_us=61.323
     - none
   * - startup
     - ff_1v7_85
     - ready_us=58.68
     - none
   * - startup
     - ss_rc_low
     - ready_us=52.358
     - none
   * - startup
     - ff_rc_high
     - ready_us=67.72
     - none
   * - ota
     - ss_1v7_m40
     - gm1_us=77.48, ft_mhz=9.5648
     - none
   * - ota
     - ff_1v7_85
     - gm1_us=82.035, ft_mhz=9.5379
     - none
   * - ota
     - ss_rc_low
     - gm1_us=92.253, ft_mhz=11.958
     - none
   * - ota
     - ff_rc_high
     - gm1_us=71.413, ft_mhz=7.9406
     - none
   * - loop
     - ss_1v7_m40
     - cin=0p: pm_deg=53.322, clear_deg=34.648, fc_mhz=1.4005, fbpole_mhz=6.3321; cin=3p: pm_deg=66.015, clear_deg=23.243, fc_mhz=0.61851, fbpole_mhz=6.1291; cin=10p: pm_deg=67.357, clear_deg=15.498, fc_mhz=0.27944, fbpole_mhz=6.0514; cin=30p: pm_deg=56.342, clear_deg=9.8064, fc_mhz=0.11994, fbpole_mhz=6.0169
     - none
   * - loop
     - ff_1v7_85
     - cin=0p: pm_deg=53.253, clear_deg=35.459, fc_mhz=1.51, fbpole_mhz=6.3575; cin=3p: pm_deg=66.382, clear_deg=23.582, fc_mhz=0.65379, fbpole_mhz=6.1432; cin=10p: pm_deg=67.95, clear_deg=15.67, fc_mhz=0.29312, fbpole_mhz=6.0632; cin=30p: pm_deg=57.291, clear_deg=9.9077, fc_mhz=0.12467, fbpole_mhz=6.0283
     - none
   * - loop
     - ss_rc_low
     - cin=0p: pm_deg=51.864, clear_deg=32.785, fc_mhz=1.76, fbpole_mhz=7.5713; cin=3p: pm_deg=65.738, clear_deg=21.657, fc_mhz=0.74944, fbpole_mhz=7.3562; cin=10p: pm_deg=66.251, clear_deg=14.402, fc_mhz=0.33263, fbpole_mhz=7.2763; cin=30p: pm_deg=53.67, clear_deg=9.1423, fc_mhz=0.14424, fbpole_mhz=7.2415
     - none
   * - loop
     - ff_rc_high
     - cin=0p: pm_deg=54.493, clear_deg=37.033, fc_mhz=1.2377, fbpole_mhz=5.3881; cin=3p: pm_deg=66.645, clear_deg=25.036, fc_mhz=0.55528, fbpole_mhz=5.1892; cin=10p: pm_deg=68.761, clear_deg=16.724, fc_mhz=0.25357, fbpole_mhz=5.1108; cin=30p: pm_deg=59.672, clear_deg=10.557, fc_mhz=0.10729, fbpole_mhz=5.0759
     - none
   * - ac
     - ss_1v7_m40
     - bw_khz=90.24, peaking_db=0, zt_dc_mohm=10.012
     - none
   * - ac
     - ff_1v7_85
     - bw_khz=89.061, peaking_db=0, zt_dc_mohm=10.012
     - none
   * - ac
     - ss_rc_low
     - bw_khz=128.03, peaking_db=0, zt_dc_mohm=8.5101
     - none
   * - ac
     - ff_rc_high
     - bw_khz=65.188, peaking_db=0, zt_dc_mohm=11.513
     - none
   * - noise
     - ss_1v7_m40
     - in_rms_pa=13.636, rf_floor_pa=8.0109, floor_ratio=1.7022, ota_pa=10.545, pair_pa=7.3789, vref_pa=3.1926, rf_pa=8.0055, network_pa=0.65006, rest_pa=0.20005
     - none
   * - noise
     - ff_1v7_85
     - in_rms_pa=16.53, rf_floor_pa=9.9289, floor_ratio=1.6649, ota_pa=12.665, pair_pa=9.1196, vref_pa=3.6989, rf_pa=9.9222, network_pa=0.81101, rest_pa=0.23602
     - none
   * - noise
     - ss_rc_low
     - in_rms_pa=13.487, rf_floor_pa=8.689, floor_ratio=1.5522, ota_pa=9.7458, pair_pa=6.8827, vref_pa=3.3452, rf_pa=8.6753, network_pa=0.67003, rest_pa=0.14761
     - none
   * - noise
     - ff_rc_high
     - in_rms_pa=16.831, rf_floor_pa=9.2588, floor_ratio=1.8179, ota_pa=13.548, pair_pa=9.7034, vref_pa=3.6242, rf_pa=9.2662, network_pa=0.81344, rest_pa=0.30998
     - none
   * - square
     - ss_1v7_m40
     - zt_mohm=10.014, zt_error_pct=0.028528
     - none
   * - square
     - ff_1v7_85
     - zt_mohm=10.014, zt_error_pct=0.027794
     - none
   * - square
     - ss_rc_low
     - zt_mohm=8.5118, zt_error_pct=0.021263
     - function_tt, missed on the schematic: 8.51181 MOhm (at least 9.5, at most 10.5) at ss_rc_low
   * - square
     - ff_rc_high
     - zt_mohm=11.516, zt_error_pct=0.034645
     - function_tt, missed on the schematic: 11.5164 MOhm (at least 9.5, at most 10.5) at ff_rc_high
   * - overload
     - ss_1v7_m40
     - recovery_us=11.7, polarity_ok=1, ring_mv=0, ring_count=0, iin_drop_mv=77.504; cin=10p: recovery_us=11.7, polarity_ok=1, ring_mv=0, ring_count=0, iin_drop_mv=77.504; cin=30p: recovery_us=27.73, polarity_ok=1, ring_mv=246.61, ring_count=3, iin_drop_mv=77.516
     - none
   * - overload
     - ff_1v7_85
     - recovery_us=13.905, polarity_ok=1, ring_mv=0, ring_count=0, iin_drop_mv=90.301; cin=10p: recovery_us=13.905, polarity_ok=1, ring_mv=0, ring_count=0, iin_drop_mv=90.301; cin=30p: recovery_us=24.289, polarity_ok=1, ring_mv=156.77, ring_count=2, iin_drop_mv=90.312
     - none
   * - overload
     - ss_rc_low
     - recovery_us=7.9075, polarity_ok=1, ring_mv=19.456, ring_count=1, iin_drop_mv=70.371; cin=10p: recovery_us=7.9075, polarity_ok=1, ring_mv=19.456, ring_count=1, iin_drop_mv=70.371; cin=30p: recovery_us=24.937, polarity_ok=1, ring_mv=249.92, ring_count=3, iin_drop_mv=70.378
     - none
   * - overload
     - ff_rc_high
     - recovery_us=19.341, polarity_ok=1, ring_mv=0, ring_count=0, iin_drop_mv=95.299; cin=10p: recovery_us=19.341, polarity_ok=1, ring_mv=0, ring_count=0, iin_drop_mv=95.299; cin=30p: recovery_us=28.332, polarity_ok=1, ring_mv=113.55, ring_count=2, iin_drop_mv=95.316
     - none
   * - linearity
     - ss_1v7_m40
     - error_pct=0.023169, full_scale_na=120.32, zt_local_mohm=10.014; vdd=1.7: error_pct=0.023169, full_scale_na=120.32, zt_local_mohm=10.014
     - none
   * - linearity
     - ff_1v7_85
     - error_pct=0.020161, full_scale_na=108.65, zt_local_mohm=10.014; vdd=1.7: error_pct=0.020161, full_scale_na=108.65, zt_local_mohm=10.014
     - none
   * - linearity
     - ss_rc_low
     - error_pct=0.024372, full_scale_na=141.06, zt_local_mohm=8.5117; vdd=1.7: error_pct=0.024372, full_scale_na=141.06, zt_local_mohm=8.5117
     - none
   * - linearity
     - ff_rc_high
     - error_pct=0.019213, full_scale_na=94.857, zt_local_mohm=11.516; vdd=1.7: error_pct=0.01916, full_scale_na=94.918, zt_local_mohm=11.516
     - none
   * - loop_range
     - ss_1v7_m40
     - cin=0p: pm_deg=59.317, clear_deg=60.497, fc_mhz=1.0497, fbpole_mhz=2.7545; cin=3p: pm_deg=61.703, clear_deg=53.618, fc_mhz=0.65546, fbpole_mhz=1.9207; cin=10p: pm_deg=64.512, clear_deg=40.385, fc_mhz=0.36219, fbpole_mhz=1.5678; cin=30p: pm_deg=60.195, clear_deg=26.992, fc_mhz=0.16826, fbpole_mhz=1.4064
     - none
   * - loop_range
     - ff_1v7_85
     - cin=0p: pm_deg=55.039, clear_deg=56.196, fc_mhz=1.1028, fbpole_mhz=2.7617; cin=3p: pm_deg=58.801, clear_deg=53.714, fc_mhz=0.68689, fbpole_mhz=1.9112; cin=10p: pm_deg=63.04, clear_deg=40.395, fc_mhz=0.37909, fbpole_mhz=1.5578; cin=30p: pm_deg=60.071, clear_deg=26.97, fc_mhz=0.17534, fbpole_mhz=1.3975
     - none
   * - loop_range
     - ss_rc_low
     - cin=0p: pm_deg=57.574, clear_deg=58.291, fc_mhz=1.3704, fbpole_mhz=3.335; cin=3p: pm_deg=61.039, clear_deg=52.02, fc_mhz=0.82729, fbpole_mhz=2.3402; cin=10p: pm_deg=64.061, clear_deg=38.566, fc_mhz=0.44604, fbpole_mhz=1.9333; cin=30p: pm_deg=58.713, clear_deg=25.495, fc_mhz=0.20537, fbpole_mhz=1.7495
     - none
   * - loop_range
     - ff_rc_high
     - cin=0p: pm_deg=56.461, clear_deg=57.594, fc_mhz=0.87667, fbpole_mhz=2.3304; cin=3p: pm_deg=59.273, clear_deg=55.136, fc_mhz=0.56311, fbpole_mhz=1.6077; cin=10p: pm_deg=63.267, clear_deg=42.084, fc_mhz=0.31826, fbpole_mhz=1.2978; cin=30p: pm_deg=61.329, clear_deg=28.424, fc_mhz=0.14883, fbpole_mhz=1.1558
     - none
   * - ac_range
     - ss_1v7_m40
     - bw_khz=89.228, peaking_db=0, zt_dc_mohm=0.99959
     - none
   * - ac_range
     - ff_1v7_85
     - bw_khz=88.582, peaking_db=0, zt_dc_mohm=0.99954
     - none
   * - ac_range
     - ss_rc_low
     - bw_khz=121.77, peaking_db=0, zt_dc_mohm=0.84968
     - none
   * - ac_range
     - ff_rc_high
     - bw_khz=67.074, peaking_db=0, zt_dc_mohm=1.1494
     - none
