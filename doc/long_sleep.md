# 1 ms sleep at ff_1v98_85

Written by sweeps/long_sleep.tcl from `signoff sim sweeps/long_sleep.toml long_sleep --corner ff_1v98_85` on the extracted top cell. Wake and held levels are judged against the first enable, after the infinite sleep.

| Figure | Value |
|---|---|
| gain_db | 14.739 |
| wake_first_ns | 133.33 |
| wake_ms_ns | 133.33 |
| held_load_mv | -210.43 |
| held_src_mv | 12.09 |
| held_cg_gate_mv | 278.29 |
| held_x_mv | 598.08 |
| held_y_mv | 343.01 |
| held_srcf_mv | 113.78 |
| held_gate_mv | 91.98 |
| held_vbf_mv | 91.06 |
| held_vbq_mv | 60.28 |
| held_max_mv | 598.08 |
