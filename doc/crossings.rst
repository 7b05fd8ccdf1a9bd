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

Every block kept working at every crossing, and every row that holds there was met. The only rows that ``signoff sim`` reported as missed are function_tt at ss_rc_low (8.51 MOhm) and at ff_rc_high (11.52 MOhm). That row holds the absolute transimpedance at the typical corner only, because the resistors' corner moves Rf by 15 %, and at both crossings the transimpedance stays within 0.008 % of the network's own resistance (the function row's 2 %). So nothing was mended for the crossings, and nothing went to signoff/pending.

After this run the square bench changed the way it reads the network's own resistance, from an ac point at 1 mHz to a voltage step in its transient (doc/failures/32). Its crossings were run again with ``signoff sim crossings/davrin_crossings.toml square --corner CORNER``, and the function row read 0.028 % at ss_1v7_m40, 0.028 % at ff_1v7_85, 0.021 % at ss_rc_low and 0.035 % at ff_rc_high, with the same transimpedances as below. No operating point fell back on ngspice's transient operating point there. The table below is the first run's.

The closest figures to their limits were these:

- The loop margin at 30 pF was 53.3 deg at ss_rc_low, against 45 deg, with 9.2 deg of phase clearance against 5 deg.
- The overload bench counted 3 excursions after the release at 30 pF at ss_rc_low, the most that the overload_ring row allows. At 10 pF there were none at any crossing.
- Recovery after the overload took up to 29.2 us at 10 pF (ff_rc_high), against the stretch row's 50 us, and up to 49.9 us at 30 pF (ff_1v7_85), where no row applies.
- Start-up took up to 51.7 us (ff_rc_high), against 100 us.
- The noise was at most 16.5 pA, against 35 pA, and the linearity error at most 0.024 %, against 0.1 %.

What ``make crossings`` printed, as scripts/crossings.py tabulates it (the full log is build/crossings/run.log):

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Rows missed
   * - startup
     - ss_1v7_m40
     - ready_us=41.917
     - none
   * - startup
     - ff_1v7_85
     - ready_us=44.368
     - none
   * - startup
     - ss_rc_low
     - ready_us=36.153
     - none
   * - startup
     - ff_rc_high
     - ready_us=51.709
     - none
   * - ota
     - ss_1v7_m40
     - gm1_us=73.584, ft_mhz=11.335
     - none
   * - ota
     - ff_1v7_85
     - gm1_us=85.117, ft_mhz=12.327
     - none
   * - ota
     - ss_rc_low
     - gm1_us=86.647, ft_mhz=14.317
     - none
   * - ota
     - ff_rc_high
     - gm1_us=76.143, ft_mhz=10.288
     - none
   * - loop
     - ss_1v7_m40
     - cin=0p: pm_deg=62.226, clear_deg=35.221, fc_mhz=1.301, fbpole_mhz=6.5764; cin=3p: pm_deg=69.609, clear_deg=23.495, fc_mhz=0.5844, fbpole_mhz=6.372; cin=10p: pm_deg=68.526, clear_deg=15.599, fc_mhz=0.26624, fbpole_mhz=6.2905; cin=30p: pm_deg=56.158, clear_deg=9.8287, fc_mhz=0.11545, fbpole_mhz=6.2523
     - none
   * - loop
     - ff_1v7_85
     - cin=0p: pm_deg=60.541, clear_deg=34.993, fc_mhz=1.4505, fbpole_mhz=6.5709; cin=3p: pm_deg=69.144, clear_deg=23.448, fc_mhz=0.65656, fbpole_mhz=6.3721; cin=10p: pm_deg=69.311, clear_deg=15.612, fc_mhz=0.30014, fbpole_mhz=6.2916; cin=30p: pm_deg=58.403, clear_deg=9.8749, fc_mhz=0.12834, fbpole_mhz=6.2535
     - none
   * - loop
     - ss_rc_low
     - cin=0p: pm_deg=61.198, clear_deg=34.036, fc_mhz=1.6445, fbpole_mhz=7.8869; cin=3p: pm_deg=69.392, clear_deg=22.156, fc_mhz=0.70547, fbpole_mhz=7.6611; cin=10p: pm_deg=67.269, clear_deg=14.566, fc_mhz=0.31488, fbpole_mhz=7.5773; cin=30p: pm_deg=53.293, clear_deg=9.173, fc_mhz=0.13804, fbpole_mhz=7.5405
     - none
   * - loop
     - ff_rc_high
     - cin=0p: pm_deg=61.011, clear_deg=36.181, fc_mhz=1.221, fbpole_mhz=5.5551; cin=3p: pm_deg=69.241, clear_deg=24.732, fc_mhz=0.57176, fbpole_mhz=5.37; cin=10p: pm_deg=70.186, clear_deg=16.602, fc_mhz=0.26633, fbpole_mhz=5.2916; cin=30p: pm_deg=61.167, clear_deg=10.512, fc_mhz=0.11316, fbpole_mhz=5.2539
     - none
   * - ac
     - ss_1v7_m40
     - bw_khz=90.896, peaking_db=0, zt_dc_mohm=10.012
     - none
   * - ac
     - ff_1v7_85
     - bw_khz=88.197, peaking_db=0, zt_dc_mohm=10.012
     - none
   * - ac
     - ss_rc_low
     - bw_khz=128.84, peaking_db=0, zt_dc_mohm=8.5101
     - none
   * - ac
     - ff_rc_high
     - bw_khz=64.279, peaking_db=0, zt_dc_mohm=11.513
     - none
   * - noise
     - ss_1v7_m40
     - in_rms_pa=13.853, rf_floor_pa=8.0103, ota_pa=11.094, pair_pa=7.0402, vref_pa=2.0668, rf_pa=8.0055, network_pa=0.64308, rest_pa=0.20785
     - none
   * - noise
     - ff_1v7_85
     - in_rms_pa=16.361, rf_floor_pa=9.9281, ota_pa=12.714, pair_pa=8.7832, vref_pa=2.6293, rf_pa=9.9222, network_pa=0.79599, rest_pa=0.22944
     - none
   * - noise
     - ss_rc_low
     - in_rms_pa=13.719, rf_floor_pa=8.6884, ota_pa=10.267, pair_pa=6.5554, vref_pa=2.6606, rf_pa=8.6753, network_pa=0.66453, rest_pa=0.15441
     - none
   * - noise
     - ff_rc_high
     - in_rms_pa=16.474, rf_floor_pa=9.2579, ota_pa=13.392, pair_pa=9.2861, vref_pa=2.3393, rf_pa=9.2662, network_pa=0.79485, rest_pa=0.29188
     - none
   * - square
     - ss_1v7_m40
     - zt_mohm=10.014, zt_error_pct=0.0069037
     - none
   * - square
     - ff_1v7_85
     - zt_mohm=10.014, zt_error_pct=0.0068784
     - none
   * - square
     - ss_rc_low
     - zt_mohm=8.5118, zt_error_pct=0.0058207
     - function_tt, missed on the schematic: 8.51183 MOhm (at least 9.5, at most 10.5) at ss_rc_low
   * - square
     - ff_rc_high
     - zt_mohm=11.517, zt_error_pct=0.0079565
     - function_tt, missed on the schematic: 11.5165 MOhm (at least 9.5, at most 10.5) at ff_rc_high
   * - overload
     - ss_1v7_m40
     - recovery_us=17.799, polarity_ok=1, ring_mv=0, ring_count=0, iin_drop_mv=166.54; cin=10p: recovery_us=17.799, polarity_ok=1, ring_mv=0, ring_count=0, iin_drop_mv=166.54; cin=30p: recovery_us=40.379, polarity_ok=1, ring_mv=244.2, ring_count=2, iin_drop_mv=166.54
     - none
   * - overload
     - ff_1v7_85
     - recovery_us=23.335, polarity_ok=1, ring_mv=0, ring_count=0, iin_drop_mv=223.43; cin=10p: recovery_us=23.335, polarity_ok=1, ring_mv=0, ring_count=0, iin_drop_mv=223.43; cin=30p: recovery_us=49.936, polarity_ok=1, ring_mv=114.38, ring_count=2, iin_drop_mv=223.43
     - none
   * - overload
     - ss_rc_low
     - recovery_us=11.861, polarity_ok=1, ring_mv=3.2802, ring_count=0, iin_drop_mv=159.92; cin=10p: recovery_us=11.861, polarity_ok=1, ring_mv=3.2802, ring_count=0, iin_drop_mv=159.92; cin=30p: recovery_us=37.508, polarity_ok=1, ring_mv=246.74, ring_count=3, iin_drop_mv=159.92
     - none
   * - overload
     - ff_rc_high
     - recovery_us=29.237, polarity_ok=1, ring_mv=0, ring_count=0, iin_drop_mv=228.89; cin=10p: recovery_us=29.237, polarity_ok=1, ring_mv=0, ring_count=0, iin_drop_mv=228.89; cin=30p: recovery_us=49.728, polarity_ok=1, ring_mv=69.392, ring_count=1, iin_drop_mv=228.9
     - none
   * - linearity
     - ss_1v7_m40
     - error_pct=0.023158, full_scale_na=120.47, zt_local_mohm=10.014; vdd=1.7: error_pct=0.023158, full_scale_na=120.47, zt_local_mohm=10.014
     - none
   * - linearity
     - ff_1v7_85
     - error_pct=0.02008, full_scale_na=109.08, zt_local_mohm=10.014; vdd=1.7: error_pct=0.02008, full_scale_na=109.08, zt_local_mohm=10.014
     - none
   * - linearity
     - ss_rc_low
     - error_pct=0.024414, full_scale_na=141.42, zt_local_mohm=8.5117; vdd=1.7: error_pct=0.024414, full_scale_na=141.42, zt_local_mohm=8.5117
     - none
   * - linearity
     - ff_rc_high
     - error_pct=0.019229, full_scale_na=94.995, zt_local_mohm=11.516; vdd=1.7: error_pct=0.018907, full_scale_na=95.087, zt_local_mohm=11.516
     - none
