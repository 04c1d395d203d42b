# Block benches at tt

The decks under benches/blocks, run by hand once at tt after the third conveyor revision
(the three TIA and driver decks again on 2026-12-25, after the driver's zero; the others on
2026-12-24), in a copy of the tree with the kit's .spiceinit beside them
(`PDK=ihp-sg13g2 ngspice -b DECK.sp`). Every cell as its schematic. The lines below are the
decks' own printed figures, copied from their logs; each deck finished without an error.

| deck | printed figures |
| --- | --- |
| tia_driver_ac.sp | zt_dbohm = 70.95, tia_zt_dbohm = 70.30, bw_mhz = 632.9, peaking_db = 1.269, psr_db = -32.80, psr_max_db = -32.97, noise_pa = 2.396 |
| tia_loop.sp | pm_deg = 115.69, unity_mhz = 105.8, loop_gain_db = 6.867 |
| driver_loop.sp | pm_deg = 96.35, unity_mhz = 995.1, loop_gain_db = 10.19 |
| rcomp_taps.sp | monotonic = 1, path_max_ohm = 55.42, ripple_db_1mhz = -66.39, ripple_db_10mhz = -73.62, ripple_db_100mhz = -93.84, settle_us = 1.346 |
| bias_startup.sp | 1 us ramp: icore_end_ua = 25.60, core_at_99pct_us = 1.123, x_error_mv = -0.078; 100 us ramp: icore_end_ua = 25.60, core_at_99pct_us = 88.16, x_error_mv = -0.0002 |
