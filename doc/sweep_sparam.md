| Corner | Code | s21_db | f_high_mhz | f_low_mhz | peaking_db | s11_max_db | k_min |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 000 | 16.668 | 711.29 | 27.692 | 0.847 | -14.492 | 80.939 |
| tt_1v80_27 | 100 | 16.9 | 732.46 | 28.59 | 0.9821 | -14.439 | 71.568 |
| tt_1v80_27 | 111 | 17.002 | 757.46 | 29.794 | 1.1427 | -14.424 | 64.846 |
| ss_1v62_m40 | 000 | 18.401 | 668.23 | 25.999 | 0.9117 | -13.212 | 77.881 |
| ss_1v62_m40 | 100 | 18.338 | 692.32 | 26.514 | 0.9912 | -13.242 | 73.943 |
| ss_1v62_m40 | 111 | 18.265 | 707.83 | 26.724 | 1.0218 | -13.262 | 72.082 |
| ss_1v62_85 | 000 | 16.514 | 634.76 | 24.738 | 0.8342 | -15.444 | 127.64 |
| ss_1v62_85 | 100 | 17.279 | 630.3 | 25.418 | 0.9522 | -15.302 | 104.86 |
| ss_1v62_85 | 111 | 17.657 | 639.5 | 26.406 | 1.0979 | -15.211 | 91.935 |
| ff_1v98_m40 | 000 | 16.782 | 879.52 | 30.155 | 0.4891 | -12.557 | 47.679 |
| ff_1v98_m40 | 100 | 16.638 | 926.99 | 30.875 | 0.6033 | -12.725 | 43.782 |
| ff_1v98_m40 | 111 | 16.562 | 968.57 | 31.793 | 0.7435 | -12.802 | 40.066 |
| ff_1v98_85 | 000 | 13.37 | 834.62 | 30.098 | 0.8363 | -14.859 | 90.429 |
| ff_1v98_85 | 100 | 14.318 | 818.93 | 30.837 | 0.9605 | -14.434 | 70.173 |
| ff_1v98_85 | 111 | 14.832 | 825.68 | 31.989 | 1.1201 | -14.142 | 58.659 |
| ss_1v98_m40 | 000 | 18.267 | 693.33 | 25.168 | 0.7226 | -13.026 | 99.3 |
| ss_1v98_m40 | 100 | 18.25 | 725.83 | 25.874 | 0.8362 | -13.062 | 92.1 |
| ss_1v98_m40 | 111 | 18.261 | 754.86 | 26.804 | 0.9782 | -13.081 | 85.376 |
| ff_1v62_85 | 000 | 12.387 | 823.06 | 28.983 | 0.8043 | -14.12 | 80.388 |
| ff_1v62_85 | 100 | 13.409 | 801.72 | 29.591 | 0.9246 | -13.618 | 61.883 |
| ff_1v62_85 | 111 | 13.998 | 802.92 | 30.535 | 1.0681 | -13.248 | 51.277 |
| ff_1v62_m40 | 000 | 16.149 | 832.84 | 29.05 | 0.5481 | -12.866 | 38.697 |
| ff_1v62_m40 | 100 | 15.962 | 877.13 | 29.689 | 0.6546 | -12.947 | 35.782 |
| ff_1v62_m40 | 111 | 15.838 | 910.01 | 30.293 | 0.7485 | -13.002 | 33.49 |
| ss_1v62_85_rclow | 000 | 12.674 | 804.04 | 31.615 | 0.937 | -14.199 | 226.17 |
| ss_1v62_85_rclow | 100 | 13.839 | 775.19 | 32.752 | 1.0803 | -14.273 | 174.3 |
| ss_1v62_85_rclow | 111 | 14.62 | 765.29 | 34.276 | 1.2507 | -14.329 | 142.81 |
| ff_1v98_85_rchigh | 000 | 16.942 | 684.68 | 22.713 | 0.6551 | -13.663 | 46.48 |
| ff_1v98_85_rchigh | 100 | 17.039 | 708.27 | 23.084 | 0.7393 | -13.444 | 41.595 |
| ff_1v98_85_rchigh | 111 | 17.099 | 733.51 | 23.627 | 0.8476 | -13.262 | 37.647 |
| ss_1v62_m40_rclow | 000 | 16.528 | 747.81 | 33.043 | 1.0079 | -12.442 | 93.344 |
| ss_1v62_m40_rclow | 100 | 16.476 | 778.81 | 34.503 | 1.1713 | -12.45 | 87.036 |
| ss_1v62_m40_rclow | 111 | 16.413 | 800.9 | 35.678 | 1.293 | -12.455 | 82.95 |
| ff_1v62_85_rchigh | 000 | 15.944 | 668.01 | 21.966 | 0.6754 | -12.937 | 39.737 |
| ff_1v62_85_rchigh | 100 | 16.092 | 687.46 | 22.281 | 0.7591 | -12.612 | 35.165 |
| ff_1v62_85_rchigh | 111 | 16.161 | 709.96 | 22.767 | 0.8593 | -12.347 | 31.918 |

Rows missed:

| Corner | Code | Row | Line |
|---|---|---|---|
| tt_1v80_27 | 000 | f_high_stretch | row f_high_stretch, missed: 711.2873 MHz (at least 900) at tt_1v80_27 trim=0.0 |
| tt_1v80_27 | 100 | f_high_stretch | row f_high_stretch, missed: 732.4605 MHz (at least 900) at tt_1v80_27 trim=4.0 |
| tt_1v80_27 | 111 | f_high_stretch | row f_high_stretch, missed: 757.4647 MHz (at least 900) at tt_1v80_27 trim=7.0 |
| ss_1v62_m40 | 000 | f_high_stretch | row f_high_stretch, missed: 668.2332 MHz (at least 900) at ss_1v62_m40 trim=0.0 |
| ss_1v62_m40 | 100 | f_high_stretch | row f_high_stretch, missed: 692.3167 MHz (at least 900) at ss_1v62_m40 trim=4.0 |
| ss_1v62_m40 | 111 | f_high_stretch | row f_high_stretch, missed: 707.8341 MHz (at least 900) at ss_1v62_m40 trim=7.0 |
| ss_1v62_85 | 000 | f_high_stretch | row f_high_stretch, missed: 634.7604 MHz (at least 900) at ss_1v62_85 trim=0.0 |
| ss_1v62_85 | 100 | f_high_stretch | row f_high_stretch, missed: 630.2952 MHz (at least 900) at ss_1v62_85 trim=4.0 |
| ss_1v62_85 | 111 | f_high_stretch | row f_high_stretch, missed: 639.5018 MHz (at least 900) at ss_1v62_85 trim=7.0 |
| ff_1v98_m40 | 000 | f_high_stretch | row f_high_stretch, missed: 879.5202 MHz (at least 900) at ff_1v98_m40 trim=0.0 |
| ff_1v98_85 | 000 | f_high_stretch | row f_high_stretch, missed: 834.6155 MHz (at least 900) at ff_1v98_85 trim=0.0 |
| ff_1v98_85 | 100 | f_high_stretch | row f_high_stretch, missed: 818.9254 MHz (at least 900) at ff_1v98_85 trim=4.0 |
| ff_1v98_85 | 111 | f_high_stretch | row f_high_stretch, missed: 825.6823 MHz (at least 900) at ff_1v98_85 trim=7.0 |
| ss_1v98_m40 | 000 | f_high_stretch | row f_high_stretch, missed: 693.3344 MHz (at least 900) at ss_1v98_m40 trim=0.0 |
| ss_1v98_m40 | 100 | f_high_stretch | row f_high_stretch, missed: 725.8281 MHz (at least 900) at ss_1v98_m40 trim=4.0 |
| ss_1v98_m40 | 111 | f_high_stretch | row f_high_stretch, missed: 754.8623 MHz (at least 900) at ss_1v98_m40 trim=7.0 |
| ff_1v62_85 | 000 | f_high_stretch | row f_high_stretch, missed: 823.0636 MHz (at least 900) at ff_1v62_85 trim=0.0 |
| ff_1v62_85 | 100 | f_high_stretch | row f_high_stretch, missed: 801.7205 MHz (at least 900) at ff_1v62_85 trim=4.0 |
| ff_1v62_85 | 111 | f_high_stretch | row f_high_stretch, missed: 802.9215 MHz (at least 900) at ff_1v62_85 trim=7.0 |
| ff_1v62_m40 | 000 | f_high_stretch | row f_high_stretch, missed: 832.8433 MHz (at least 900) at ff_1v62_m40 trim=0.0 |
| ff_1v62_m40 | 100 | f_high_stretch | row f_high_stretch, missed: 877.1313 MHz (at least 900) at ff_1v62_m40 trim=4.0 |
| ss_1v62_85_rclow | 000 | f_high_stretch | row f_high_stretch, missed: 804.0389 MHz (at least 900) at ss_1v62_85_rclow trim=0.0 |
| ss_1v62_85_rclow | 100 | f_high_stretch | row f_high_stretch, missed: 775.1901 MHz (at least 900) at ss_1v62_85_rclow trim=4.0 |
| ss_1v62_85_rclow | 111 | f_high_stretch | row f_high_stretch, missed: 765.292 MHz (at least 900) at ss_1v62_85_rclow trim=7.0 |
| ff_1v98_85_rchigh | 000 | f_high_stretch | row f_high_stretch, missed: 684.6786 MHz (at least 900) at ff_1v98_85_rchigh trim=0.0 |
| ff_1v98_85_rchigh | 100 | f_high_stretch | row f_high_stretch, missed: 708.2652 MHz (at least 900) at ff_1v98_85_rchigh trim=4.0 |
| ff_1v98_85_rchigh | 111 | f_high_stretch | row f_high_stretch, missed: 733.5055 MHz (at least 900) at ff_1v98_85_rchigh trim=7.0 |
| ss_1v62_m40_rclow | 000 | f_high_stretch | row f_high_stretch, missed: 747.8096 MHz (at least 900) at ss_1v62_m40_rclow trim=0.0 |
| ss_1v62_m40_rclow | 100 | f_high_stretch | row f_high_stretch, missed: 778.812 MHz (at least 900) at ss_1v62_m40_rclow trim=4.0 |
| ss_1v62_m40_rclow | 111 | f_high_stretch | row f_high_stretch, missed: 800.8959 MHz (at least 900) at ss_1v62_m40_rclow trim=7.0 |
| ff_1v62_85_rchigh | 000 | f_high_stretch | row f_high_stretch, missed: 668.0081 MHz (at least 900) at ff_1v62_85_rchigh trim=0.0 |
| ff_1v62_85_rchigh | 100 | f_high_stretch | row f_high_stretch, missed: 687.4597 MHz (at least 900) at ff_1v62_85_rchigh trim=4.0 |
| ff_1v62_85_rchigh | 111 | f_high_stretch | row f_high_stretch, missed: 709.9578 MHz (at least 900) at ff_1v62_85_rchigh trim=7.0 |
