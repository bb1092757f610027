// Kunara model parameters, with a value that is no number

`define KUNARA_TT_1V80_27_GM_S 0.0241
`define KUNARA_TT_1V80_27_P1DB_IN_DBM -17.8.6
