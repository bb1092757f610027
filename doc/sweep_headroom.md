| Corner | Code | margin_mv | vdsm_cg_mt_mv | vdsm_cg_mcg_mv | vdsm_cg_mcas_mv | vdsm_ai_mpl_mv | vdsm_ai_m2_mv | vdsm_ai_m3_mv | vdsm_ai_ms_mv | vdsm_buf_msk_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v62_m40 | 000 | 188.3 | 141.5 | 194.8 | 421.3 | 200.8 | 219.5 | 139.5 | 128.6 | 163.5 |
| ss_1v62_m40 | 111 | 184.8 | 141.4 | 191.7 | 349.8 | 274 | 226.5 | 110.3 | 126.7 | 163.5 |
| ss_1v62_85 | 000 | 126.1 | 115.4 | 131.9 | 432 | 40.3 | 20 | 188.6 | 189.4 | 107.2 |
| ss_1v62_85 | 111 | 142.9 | 115.3 | 129.2 | 363.2 | 110.3 | 27.7 | 160 | 187.8 | 107.2 |
| ff_1v98_85 | 000 | none | none | none | none | none | none | none | none | none |
| ff_1v98_85 | 111 | 407.3 | 129.1 | 595.3 | 365.6 | 49.2 | 45.1 | 582 | 230.9 | 134.3 |
| ff_1v62_85 | 000 | none | none | none | none | none | none | none | none | none |
| ff_1v62_85 | 111 | 181.4 | 78 | 293 | 361 | 39.9 | 45.9 | 246.8 | 204.3 | 108.1 |

Rows missed:

| Corner | Code | Row | Line |
|---|---|---|---|
| ff_1v98_85 | 000 | (no figure) | the command of bench headroom exited with 1: "error "$label is in triode at the corner's supply ([format %.0f [expr {$value * 1e3}]] mV), so no headroom is printed""; see build/signoff/crossings.sim.headroom/spec/headroom/ff_1v98_85_trim_0.0/command.log |
| ff_1v62_85 | 000 | (no figure) | the command of bench headroom exited with 1: "error "$label is in triode at the corner's supply ([format %.0f [expr {$value * 1e3}]] mV), so no headroom is printed""; see build/signoff/crossings.sim.headroom/spec/headroom/ff_1v62_85_trim_0.0/command.log |
