// Kunara model parameters, the two-corner case in the other order

`define KUNARA_SS_1V62_85_GM_S 0.0227
`define KUNARA_SS_1V62_85_P1DB_IN_DBM -19.9

`define KUNARA_TT_1V80_27_GM_S 0.0241
`define KUNARA_TT_1V80_27_P1DB_IN_DBM -17.86
