* null timing and MDAC stimulus, written by tests/cases/make_stimulus.py (seed 20261219); do not edit
.param stim_start=5e-09 stim_stop=4.005e-06 stim_first_load=1000000000 stim_cycles=160
vclk_src clk_src 0 pwl(
+ 0.0000n 0 5.0000n 0 5.1000n {vdd} 17.5000n {vdd} 17.6000n 0 30.0000n 0 30.1000n {vdd} 42.5000n {vdd}
+ 42.6000n 0 55.0000n 0 55.1000n {vdd} 67.5000n {vdd} 67.6000n 0 80.0000n 0 80.1000n {vdd} 92.5000n {vdd}
+ 92.6000n 0 105.0000n 0 105.1000n {vdd} 117.5000n {vdd} 117.6000n 0 130.0000n 0 130.1000n {vdd} 142.5000n {vdd}
+ 142.6000n 0 155.0000n 0 155.1000n {vdd} 167.5000n {vdd} 167.6000n 0 180.0000n 0 180.1000n {vdd} 192.5000n {vdd}
+ 192.6000n 0 205.0000n 0 205.1000n {vdd} 217.5000n {vdd} 217.6000n 0 230.0000n 0 230.1000n {vdd} 242.5000n {vdd}
+ 242.6000n 0 255.0000n 0 255.1000n {vdd} 267.5000n {vdd} 267.6000n 0 280.0000n 0 280.1000n {vdd} 292.5000n {vdd}
+ 292.6000n 0 305.0000n 0 305.1000n {vdd} 317.5000n {vdd} 317.6000n 0 330.0000n 0 330.1000n {vdd} 342.5000n {vdd}
+ 342.6000n 0 355.0000n 0 355.1000n {vdd} 367.5000n {vdd} 367.6000n 0 380.0000n 0 380.1000n {vdd} 392.5000n {vdd}
+ 392.6000n 0 405.0000n 0 405.1000n {vdd} 417.5000n {vdd} 417.6000n 0 430.0000n 0 430.1000n {vdd} 442.5000n {vdd}
+ 442.6000n 0 455.0000n 0 455.1000n {vdd} 467.5000n {vdd} 467.6000n 0 480.0000n 0 480.1000n {vdd} 492.5000n {vdd}
+ 492.6000n 0 505.0000n 0 505.1000n {vdd} 517.5000n {vdd} 517.6000n 0 530.0000n 0 530.1000n {vdd} 542.5000n {vdd}
+ 542.6000n 0 555.0000n 0 555.1000n {vdd} 567.5000n {vdd} 567.6000n 0 580.0000n 0 580.1000n {vdd} 592.5000n {vdd}
+ 592.6000n 0 605.0000n 0 605.1000n {vdd} 617.5000n {vdd} 617.6000n 0 630.0000n 0 630.1000n {vdd} 642.5000n {vdd}
+ 642.6000n 0 655.0000n 0 655.1000n {vdd} 667.5000n {vdd} 667.6000n 0 680.0000n 0 680.1000n {vdd} 692.5000n {vdd}
+ 692.6000n 0 705.0000n 0 705.1000n {vdd} 717.5000n {vdd} 717.6000n 0 730.0000n 0 730.1000n {vdd} 742.5000n {vdd}
+ 742.6000n 0 755.0000n 0 755.1000n {vdd} 767.5000n {vdd} 767.6000n 0 780.0000n 0 780.1000n {vdd} 792.5000n {vdd}
+ 792.6000n 0 805.0000n 0 805.1000n {vdd} 817.5000n {vdd} 817.6000n 0 830.0000n 0 830.1000n {vdd} 842.5000n {vdd}
+ 842.6000n 0 855.0000n 0 855.1000n {vdd} 867.5000n {vdd} 867.6000n 0 880.0000n 0 880.1000n {vdd} 892.5000n {vdd}
+ 892.6000n 0 905.0000n 0 905.1000n {vdd} 917.5000n {vdd} 917.6000n 0 930.0000n 0 930.1000n {vdd} 942.5000n {vdd}
+ 942.6000n 0 955.0000n 0 955.1000n {vdd} 967.5000n {vdd} 967.6000n 0 980.0000n 0 980.1000n {vdd} 992.5000n {vdd}
+ 992.6000n 0 1005.0000n 0 1005.1000n {vdd} 1017.5000n {vdd} 1017.6000n 0 1030.0000n 0 1030.1000n {vdd} 1042.5000n {vdd}
+ 1042.6000n 0 1055.0000n 0 1055.1000n {vdd} 1067.5000n {vdd} 1067.6000n 0 1080.0000n 0 1080.1000n {vdd} 1092.5000n {vdd}
+ 1092.6000n 0 1105.0000n 0 1105.1000n {vdd} 1117.5000n {vdd} 1117.6000n 0 1130.0000n 0 1130.1000n {vdd} 1142.5000n {vdd}
+ 1142.6000n 0 1155.0000n 0 1155.1000n {vdd} 1167.5000n {vdd} 1167.6000n 0 1180.0000n 0 1180.1000n {vdd} 1192.5000n {vdd}
+ 1192.6000n 0 1205.0000n 0 1205.1000n {vdd} 1217.5000n {vdd} 1217.6000n 0 1230.0000n 0 1230.1000n {vdd} 1242.5000n {vdd}
+ 1242.6000n 0 1255.0000n 0 1255.1000n {vdd} 1267.5000n {vdd} 1267.6000n 0 1280.0000n 0 1280.1000n {vdd} 1292.5000n {vdd}
+ 1292.6000n 0 1305.0000n 0 1305.1000n {vdd} 1317.5000n {vdd} 1317.6000n 0 1330.0000n 0 1330.1000n {vdd} 1342.5000n {vdd}
+ 1342.6000n 0 1355.0000n 0 1355.1000n {vdd} 1367.5000n {vdd} 1367.6000n 0 1380.0000n 0 1380.1000n {vdd} 1392.5000n {vdd}
+ 1392.6000n 0 1405.0000n 0 1405.1000n {vdd} 1417.5000n {vdd} 1417.6000n 0 1430.0000n 0 1430.1000n {vdd} 1442.5000n {vdd}
+ 1442.6000n 0 1455.0000n 0 1455.1000n {vdd} 1467.5000n {vdd} 1467.6000n 0 1480.0000n 0 1480.1000n {vdd} 1492.5000n {vdd}
+ 1492.6000n 0 1505.0000n 0 1505.1000n {vdd} 1517.5000n {vdd} 1517.6000n 0 1530.0000n 0 1530.1000n {vdd} 1542.5000n {vdd}
+ 1542.6000n 0 1555.0000n 0 1555.1000n {vdd} 1567.5000n {vdd} 1567.6000n 0 1580.0000n 0 1580.1000n {vdd} 1592.5000n {vdd}
+ 1592.6000n 0 1605.0000n 0 1605.1000n {vdd} 1617.5000n {vdd} 1617.6000n 0 1630.0000n 0 1630.1000n {vdd} 1642.5000n {vdd}
+ 1642.6000n 0 1655.0000n 0 1655.1000n {vdd} 1667.5000n {vdd} 1667.6000n 0 1680.0000n 0 1680.1000n {vdd} 1692.5000n {vdd}
+ 1692.6000n 0 1705.0000n 0 1705.1000n {vdd} 1717.5000n {vdd} 1717.6000n 0 1730.0000n 0 1730.1000n {vdd} 1742.5000n {vdd}
+ 1742.6000n 0 1755.0000n 0 1755.1000n {vdd} 1767.5000n {vdd} 1767.6000n 0 1780.0000n 0 1780.1000n {vdd} 1792.5000n {vdd}
+ 1792.6000n 0 1805.0000n 0 1805.1000n {vdd} 1817.5000n {vdd} 1817.6000n 0 1830.0000n 0 1830.1000n {vdd} 1842.5000n {vdd}
+ 1842.6000n 0 1855.0000n 0 1855.1000n {vdd} 1867.5000n {vdd} 1867.6000n 0 1880.0000n 0 1880.1000n {vdd} 1892.5000n {vdd}
+ 1892.6000n 0 1905.0000n 0 1905.1000n {vdd} 1917.5000n {vdd} 1917.6000n 0 1930.0000n 0 1930.1000n {vdd} 1942.5000n {vdd}
+ 1942.6000n 0 1955.0000n 0 1955.1000n {vdd} 1967.5000n {vdd} 1967.6000n 0 1980.0000n 0 1980.1000n {vdd} 1992.5000n {vdd}
+ 1992.6000n 0 2005.0000n 0 2005.1000n {vdd} 2017.5000n {vdd} 2017.6000n 0 2030.0000n 0 2030.1000n {vdd} 2042.5000n {vdd}
+ 2042.6000n 0 2055.0000n 0 2055.1000n {vdd} 2067.5000n {vdd} 2067.6000n 0 2080.0000n 0 2080.1000n {vdd} 2092.5000n {vdd}
+ 2092.6000n 0 2105.0000n 0 2105.1000n {vdd} 2117.5000n {vdd} 2117.6000n 0 2130.0000n 0 2130.1000n {vdd} 2142.5000n {vdd}
+ 2142.6000n 0 2155.0000n 0 2155.1000n {vdd} 2167.5000n {vdd} 2167.6000n 0 2180.0000n 0 2180.1000n {vdd} 2192.5000n {vdd}
+ 2192.6000n 0 2205.0000n 0 2205.1000n {vdd} 2217.5000n {vdd} 2217.6000n 0 2230.0000n 0 2230.1000n {vdd} 2242.5000n {vdd}
+ 2242.6000n 0 2255.0000n 0 2255.1000n {vdd} 2267.5000n {vdd} 2267.6000n 0 2280.0000n 0 2280.1000n {vdd} 2292.5000n {vdd}
+ 2292.6000n 0 2305.0000n 0 2305.1000n {vdd} 2317.5000n {vdd} 2317.6000n 0 2330.0000n 0 2330.1000n {vdd} 2342.5000n {vdd}
+ 2342.6000n 0 2355.0000n 0 2355.1000n {vdd} 2367.5000n {vdd} 2367.6000n 0 2380.0000n 0 2380.1000n {vdd} 2392.5000n {vdd}
+ 2392.6000n 0 2405.0000n 0 2405.1000n {vdd} 2417.5000n {vdd} 2417.6000n 0 2430.0000n 0 2430.1000n {vdd} 2442.5000n {vdd}
+ 2442.6000n 0 2455.0000n 0 2455.1000n {vdd} 2467.5000n {vdd} 2467.6000n 0 2480.0000n 0 2480.1000n {vdd} 2492.5000n {vdd}
+ 2492.6000n 0 2505.0000n 0 2505.1000n {vdd} 2517.5000n {vdd} 2517.6000n 0 2530.0000n 0 2530.1000n {vdd} 2542.5000n {vdd}
+ 2542.6000n 0 2555.0000n 0 2555.1000n {vdd} 2567.5000n {vdd} 2567.6000n 0 2580.0000n 0 2580.1000n {vdd} 2592.5000n {vdd}
+ 2592.6000n 0 2605.0000n 0 2605.1000n {vdd} 2617.5000n {vdd} 2617.6000n 0 2630.0000n 0 2630.1000n {vdd} 2642.5000n {vdd}
+ 2642.6000n 0 2655.0000n 0 2655.1000n {vdd} 2667.5000n {vdd} 2667.6000n 0 2680.0000n 0 2680.1000n {vdd} 2692.5000n {vdd}
+ 2692.6000n 0 2705.0000n 0 2705.1000n {vdd} 2717.5000n {vdd} 2717.6000n 0 2730.0000n 0 2730.1000n {vdd} 2742.5000n {vdd}
+ 2742.6000n 0 2755.0000n 0 2755.1000n {vdd} 2767.5000n {vdd} 2767.6000n 0 2780.0000n 0 2780.1000n {vdd} 2792.5000n {vdd}
+ 2792.6000n 0 2805.0000n 0 2805.1000n {vdd} 2817.5000n {vdd} 2817.6000n 0 2830.0000n 0 2830.1000n {vdd} 2842.5000n {vdd}
+ 2842.6000n 0 2855.0000n 0 2855.1000n {vdd} 2867.5000n {vdd} 2867.6000n 0 2880.0000n 0 2880.1000n {vdd} 2892.5000n {vdd}
+ 2892.6000n 0 2905.0000n 0 2905.1000n {vdd} 2917.5000n {vdd} 2917.6000n 0 2930.0000n 0 2930.1000n {vdd} 2942.5000n {vdd}
+ 2942.6000n 0 2955.0000n 0 2955.1000n {vdd} 2967.5000n {vdd} 2967.6000n 0 2980.0000n 0 2980.1000n {vdd} 2992.5000n {vdd}
+ 2992.6000n 0 3005.0000n 0 3005.1000n {vdd} 3017.5000n {vdd} 3017.6000n 0 3030.0000n 0 3030.1000n {vdd} 3042.5000n {vdd}
+ 3042.6000n 0 3055.0000n 0 3055.1000n {vdd} 3067.5000n {vdd} 3067.6000n 0 3080.0000n 0 3080.1000n {vdd} 3092.5000n {vdd}
+ 3092.6000n 0 3105.0000n 0 3105.1000n {vdd} 3117.5000n {vdd} 3117.6000n 0 3130.0000n 0 3130.1000n {vdd} 3142.5000n {vdd}
+ 3142.6000n 0 3155.0000n 0 3155.1000n {vdd} 3167.5000n {vdd} 3167.6000n 0 3180.0000n 0 3180.1000n {vdd} 3192.5000n {vdd}
+ 3192.6000n 0 3205.0000n 0 3205.1000n {vdd} 3217.5000n {vdd} 3217.6000n 0 3230.0000n 0 3230.1000n {vdd} 3242.5000n {vdd}
+ 3242.6000n 0 3255.0000n 0 3255.1000n {vdd} 3267.5000n {vdd} 3267.6000n 0 3280.0000n 0 3280.1000n {vdd} 3292.5000n {vdd}
+ 3292.6000n 0 3305.0000n 0 3305.1000n {vdd} 3317.5000n {vdd} 3317.6000n 0 3330.0000n 0 3330.1000n {vdd} 3342.5000n {vdd}
+ 3342.6000n 0 3355.0000n 0 3355.1000n {vdd} 3367.5000n {vdd} 3367.6000n 0 3380.0000n 0 3380.1000n {vdd} 3392.5000n {vdd}
+ 3392.6000n 0 3405.0000n 0 3405.1000n {vdd} 3417.5000n {vdd} 3417.6000n 0 3430.0000n 0 3430.1000n {vdd} 3442.5000n {vdd}
+ 3442.6000n 0 3455.0000n 0 3455.1000n {vdd} 3467.5000n {vdd} 3467.6000n 0 3480.0000n 0 3480.1000n {vdd} 3492.5000n {vdd}
+ 3492.6000n 0 3505.0000n 0 3505.1000n {vdd} 3517.5000n {vdd} 3517.6000n 0 3530.0000n 0 3530.1000n {vdd} 3542.5000n {vdd}
+ 3542.6000n 0 3555.0000n 0 3555.1000n {vdd} 3567.5000n {vdd} 3567.6000n 0 3580.0000n 0 3580.1000n {vdd} 3592.5000n {vdd}
+ 3592.6000n 0 3605.0000n 0 3605.1000n {vdd} 3617.5000n {vdd} 3617.6000n 0 3630.0000n 0 3630.1000n {vdd} 3642.5000n {vdd}
+ 3642.6000n 0 3655.0000n 0 3655.1000n {vdd} 3667.5000n {vdd} 3667.6000n 0 3680.0000n 0 3680.1000n {vdd} 3692.5000n {vdd}
+ 3692.6000n 0 3705.0000n 0 3705.1000n {vdd} 3717.5000n {vdd} 3717.6000n 0 3730.0000n 0 3730.1000n {vdd} 3742.5000n {vdd}
+ 3742.6000n 0 3755.0000n 0 3755.1000n {vdd} 3767.5000n {vdd} 3767.6000n 0 3780.0000n 0 3780.1000n {vdd} 3792.5000n {vdd}
+ 3792.6000n 0 3805.0000n 0 3805.1000n {vdd} 3817.5000n {vdd} 3817.6000n 0 3830.0000n 0 3830.1000n {vdd} 3842.5000n {vdd}
+ 3842.6000n 0 3855.0000n 0 3855.1000n {vdd} 3867.5000n {vdd} 3867.6000n 0 3880.0000n 0 3880.1000n {vdd} 3892.5000n {vdd}
+ 3892.6000n 0 3905.0000n 0 3905.1000n {vdd} 3917.5000n {vdd} 3917.6000n 0 3930.0000n 0 3930.1000n {vdd} 3942.5000n {vdd}
+ 3942.6000n 0 3955.0000n 0 3955.1000n {vdd} 3967.5000n {vdd} 3967.6000n 0 3980.0000n 0 3980.1000n {vdd} 3992.5000n {vdd}
+ 3992.6000n 0
+ )
vtrack_src track_src 0 pwl(
+ 0.0000n {vdd}
+ )
vamp_src amp_src 0 pwl(
+ 0.0000n 0
+ )
vfine_src fine_src 0 pwl(
+ 0.0000n 0
+ )
vreset_src reset_src 0 pwl(
+ 0.0000n {vdd} 12.0000n {vdd} 12.1000n 0
+ )
vin_p vin_p_src 0 pwl(
+ 0.0000n 0.962851 30.0000n 0.962851 30.1000n 1.1527 55.0000n 1.1527 55.1000n 1.04747 80.0000n 1.04747 80.1000n 0.907805 105.0000n 0.907805
+ 105.1000n 0.928774 130.0000n 0.928774 130.1000n 1.03007 155.0000n 1.03007 155.1000n 1.17004 180.0000n 1.17004 180.1000n 0.693541 205.0000n 0.693541
+ 205.1000n 0.88225 230.0000n 0.88225 230.1000n 0.869757 255.0000n 0.869757 255.1000n 0.942203 280.0000n 0.942203 280.1000n 0.976516 305.0000n 0.976516
+ 305.1000n 0.627233 330.0000n 0.627233 330.1000n 1.21502 355.0000n 1.21502 355.1000n 0.680103 380.0000n 0.680103 380.1000n 1.13857 405.0000n 1.13857
+ 405.1000n 0.742482 430.0000n 0.742482 430.1000n 0.870013 455.0000n 0.870013 455.1000n 1.07163 480.0000n 1.07163 480.1000n 1.21922 505.0000n 1.21922
+ 505.1000n 0.802474 530.0000n 0.802474 530.1000n 0.632921 555.0000n 0.632921 555.1000n 0.890352 580.0000n 0.890352 580.1000n 1.094 605.0000n 1.094
+ 605.1000n 1.1628 630.0000n 1.1628 630.1000n 0.880173 655.0000n 0.880173 655.1000n 1.03742 680.0000n 1.03742 680.1000n 1.14654 705.0000n 1.14654
+ 705.1000n 1.13277 730.0000n 1.13277 730.1000n 0.846986 755.0000n 0.846986 755.1000n 1.20951 780.0000n 1.20951 780.1000n 1.04005 805.0000n 1.04005
+ 805.1000n 0.685598 830.0000n 0.685598 830.1000n 0.829703 855.0000n 0.829703 855.1000n 0.773257 880.0000n 0.773257 880.1000n 0.605675 905.0000n 0.605675
+ 905.1000n 0.607749 930.0000n 0.607749 930.1000n 0.983738 955.0000n 0.983738 955.1000n 0.771795 980.0000n 0.771795 980.1000n 0.944292 1005.0000n 0.944292
+ 1005.1000n 1.13049 1030.0000n 1.13049 1030.1000n 0.97078 1055.0000n 0.97078 1055.1000n 0.802238 1080.0000n 0.802238 1080.1000n 1.18406 1105.0000n 1.18406
+ 1105.1000n 0.556127 1130.0000n 0.556127 1130.1000n 0.923338 1155.0000n 0.923338 1155.1000n 0.60227 1180.0000n 0.60227 1180.1000n 1.15383 1205.0000n 1.15383
+ 1205.1000n 1.13713 1230.0000n 1.13713 1230.1000n 0.993718 1255.0000n 0.993718 1255.1000n 1.00885 1280.0000n 1.00885 1280.1000n 0.597931 1305.0000n 0.597931
+ 1305.1000n 0.587812 1330.0000n 0.587812 1330.1000n 0.688397 1355.0000n 0.688397 1355.1000n 0.880599 1380.0000n 0.880599 1380.1000n 0.833165 1405.0000n 0.833165
+ 1405.1000n 0.814349 1430.0000n 0.814349 1430.1000n 0.646958 1455.0000n 0.646958 1455.1000n 0.743443 1480.0000n 0.743443 1480.1000n 0.741712 1505.0000n 0.741712
+ 1505.1000n 1.01464 1530.0000n 1.01464 1530.1000n 0.929196 1555.0000n 0.929196 1555.1000n 0.994171 1580.0000n 0.994171 1580.1000n 1.21262 1605.0000n 1.21262
+ 1605.1000n 0.835678 1630.0000n 0.835678 1630.1000n 1.05397 1655.0000n 1.05397 1655.1000n 0.580132 1680.0000n 0.580132 1680.1000n 1.11233 1705.0000n 1.11233
+ 1705.1000n 0.809325 1730.0000n 0.809325 1730.1000n 1.22082 1755.0000n 1.22082 1755.1000n 0.911879 1780.0000n 0.911879 1780.1000n 0.695342 1805.0000n 0.695342
+ 1805.1000n 0.807136 1830.0000n 0.807136 1830.1000n 0.673107 1855.0000n 0.673107 1855.1000n 1.00571 1880.0000n 1.00571 1880.1000n 0.964056 1905.0000n 0.964056
+ 1905.1000n 0.981973 1930.0000n 0.981973 1930.1000n 0.978987 1955.0000n 0.978987 1955.1000n 0.644799 1980.0000n 0.644799 1980.1000n 0.570204 2005.0000n 0.570204
+ 2005.1000n 0.649736 2030.0000n 0.649736 2030.1000n 1.00671 2055.0000n 1.00671 2055.1000n 0.994176 2080.0000n 0.994176 2080.1000n 0.977697 2105.0000n 0.977697
+ 2105.1000n 0.973521 2130.0000n 0.973521 2130.1000n 0.593949 2155.0000n 0.593949 2155.1000n 0.961168 2180.0000n 0.961168 2180.1000n 1.11978 2205.0000n 1.11978
+ 2205.1000n 0.600612 2230.0000n 0.600612 2230.1000n 0.863583 2255.0000n 0.863583 2255.1000n 1.16858 2280.0000n 1.16858 2280.1000n 0.924806 2305.0000n 0.924806
+ 2305.1000n 1.23768 2330.0000n 1.23768 2330.1000n 1.04891 2355.0000n 1.04891 2355.1000n 1.04674 2380.0000n 1.04674 2380.1000n 0.690276 2405.0000n 0.690276
+ 2405.1000n 0.78566 2430.0000n 0.78566 2430.1000n 1.0875 2455.0000n 1.0875 2455.1000n 1.22582 2480.0000n 1.22582 2480.1000n 1.17976 2505.0000n 1.17976
+ 2505.1000n 0.787327 2530.0000n 0.787327 2530.1000n 1.0585 2555.0000n 1.0585 2555.1000n 1.03193 2580.0000n 1.03193 2580.1000n 0.688866 2605.0000n 0.688866
+ 2605.1000n 0.932902 2630.0000n 0.932902 2630.1000n 0.786826 2655.0000n 0.786826 2655.1000n 1.11696 2680.0000n 1.11696 2680.1000n 1.13 2705.0000n 1.13
+ 2705.1000n 0.602165 2730.0000n 0.602165 2730.1000n 0.817586 2755.0000n 0.817586 2755.1000n 0.880887 2780.0000n 0.880887 2780.1000n 0.683608 2805.0000n 0.683608
+ 2805.1000n 0.996127 2830.0000n 0.996127 2830.1000n 0.990453 2855.0000n 0.990453 2855.1000n 0.690169 2880.0000n 0.690169 2880.1000n 0.993327 2905.0000n 0.993327
+ 2905.1000n 0.944497 2930.0000n 0.944497 2930.1000n 0.968216 2955.0000n 0.968216 2955.1000n 0.660981 2980.0000n 0.660981 2980.1000n 0.913956 3005.0000n 0.913956
+ 3005.1000n 0.712676 3030.0000n 0.712676 3030.1000n 0.767214 3055.0000n 0.767214 3055.1000n 0.925231 3080.0000n 0.925231 3080.1000n 1.09618 3105.0000n 1.09618
+ 3105.1000n 0.972834 3130.0000n 0.972834 3130.1000n 0.613173 3155.0000n 0.613173 3155.1000n 1.01026 3180.0000n 1.01026 3180.1000n 0.851937 3205.0000n 0.851937
+ 3205.1000n 0.562221 3230.0000n 0.562221 3230.1000n 0.964972 3255.0000n 0.964972 3255.1000n 0.951489 3280.0000n 0.951489 3280.1000n 0.949919 3305.0000n 0.949919
+ 3305.1000n 1.2284 3330.0000n 1.2284 3330.1000n 0.958294 3355.0000n 0.958294 3355.1000n 0.900598 3380.0000n 0.900598 3380.1000n 0.870912 3405.0000n 0.870912
+ 3405.1000n 0.654699 3430.0000n 0.654699 3430.1000n 0.62259 3455.0000n 0.62259 3455.1000n 1.17578 3480.0000n 1.17578 3480.1000n 1.24327 3505.0000n 1.24327
+ 3505.1000n 1.20205 3530.0000n 1.20205 3530.1000n 0.927713 3555.0000n 0.927713 3555.1000n 0.852364 3580.0000n 0.852364 3580.1000n 0.663465 3605.0000n 0.663465
+ 3605.1000n 1.13949 3630.0000n 1.13949 3630.1000n 0.803262 3655.0000n 0.803262 3655.1000n 0.924038 3680.0000n 0.924038 3680.1000n 0.755886 3705.0000n 0.755886
+ 3705.1000n 0.709917 3730.0000n 0.709917 3730.1000n 0.975555 3755.0000n 0.975555 3755.1000n 0.650957 3780.0000n 0.650957 3780.1000n 0.578169 3805.0000n 0.578169
+ 3805.1000n 0.720157 3830.0000n 0.720157 3830.1000n 1.03964 3855.0000n 1.03964 3855.1000n 1.02328 3880.0000n 1.02328 3880.1000n 1.09671 3905.0000n 1.09671
+ 3905.1000n 1.01794 3930.0000n 1.01794 3930.1000n 0.781869 3955.0000n 0.781869 3955.1000n 1.04577 3980.0000n 1.04577 3980.1000n 1.00917
+ )
vin_n vin_n_src 0 pwl(
+ 0.0000n 0.837149 30.0000n 0.837149 30.1000n 0.647304 55.0000n 0.647304 55.1000n 0.752536 80.0000n 0.752536 80.1000n 0.892196 105.0000n 0.892196
+ 105.1000n 0.871227 130.0000n 0.871227 130.1000n 0.769927 155.0000n 0.769927 155.1000n 0.629957 180.0000n 0.629957 180.1000n 1.10646 205.0000n 1.10646
+ 205.1000n 0.917751 230.0000n 0.917751 230.1000n 0.930243 255.0000n 0.930243 255.1000n 0.857797 280.0000n 0.857797 280.1000n 0.823484 305.0000n 0.823484
+ 305.1000n 1.17277 330.0000n 1.17277 330.1000n 0.584979 355.0000n 0.584979 355.1000n 1.1199 380.0000n 1.1199 380.1000n 0.661431 405.0000n 0.661431
+ 405.1000n 1.05752 430.0000n 1.05752 430.1000n 0.929987 455.0000n 0.929987 455.1000n 0.728373 480.0000n 0.728373 480.1000n 0.58078 505.0000n 0.58078
+ 505.1000n 0.997526 530.0000n 0.997526 530.1000n 1.16708 555.0000n 1.16708 555.1000n 0.909648 580.0000n 0.909648 580.1000n 0.705998 605.0000n 0.705998
+ 605.1000n 0.637204 630.0000n 0.637204 630.1000n 0.919827 655.0000n 0.919827 655.1000n 0.762576 680.0000n 0.762576 680.1000n 0.65346 705.0000n 0.65346
+ 705.1000n 0.667233 730.0000n 0.667233 730.1000n 0.953014 755.0000n 0.953014 755.1000n 0.590486 780.0000n 0.590486 780.1000n 0.759954 805.0000n 0.759954
+ 805.1000n 1.1144 830.0000n 1.1144 830.1000n 0.970297 855.0000n 0.970297 855.1000n 1.02674 880.0000n 1.02674 880.1000n 1.19433 905.0000n 1.19433
+ 905.1000n 1.19225 930.0000n 1.19225 930.1000n 0.816262 955.0000n 0.816262 955.1000n 1.02821 980.0000n 1.02821 980.1000n 0.855708 1005.0000n 0.855708
+ 1005.1000n 0.669507 1030.0000n 0.669507 1030.1000n 0.829221 1055.0000n 0.829221 1055.1000n 0.997762 1080.0000n 0.997762 1080.1000n 0.615946 1105.0000n 0.615946
+ 1105.1000n 1.24387 1130.0000n 1.24387 1130.1000n 0.876663 1155.0000n 0.876663 1155.1000n 1.19773 1180.0000n 1.19773 1180.1000n 0.64617 1205.0000n 0.64617
+ 1205.1000n 0.662868 1230.0000n 0.662868 1230.1000n 0.806283 1255.0000n 0.806283 1255.1000n 0.791146 1280.0000n 0.791146 1280.1000n 1.20207 1305.0000n 1.20207
+ 1305.1000n 1.21219 1330.0000n 1.21219 1330.1000n 1.1116 1355.0000n 1.1116 1355.1000n 0.919401 1380.0000n 0.919401 1380.1000n 0.966835 1405.0000n 0.966835
+ 1405.1000n 0.985652 1430.0000n 0.985652 1430.1000n 1.15304 1455.0000n 1.15304 1455.1000n 1.05656 1480.0000n 1.05656 1480.1000n 1.05829 1505.0000n 1.05829
+ 1505.1000n 0.785365 1530.0000n 0.785365 1530.1000n 0.870804 1555.0000n 0.870804 1555.1000n 0.805829 1580.0000n 0.805829 1580.1000n 0.587376 1605.0000n 0.587376
+ 1605.1000n 0.964322 1630.0000n 0.964322 1630.1000n 0.746034 1655.0000n 0.746034 1655.1000n 1.21987 1680.0000n 1.21987 1680.1000n 0.687666 1705.0000n 0.687666
+ 1705.1000n 0.990676 1730.0000n 0.990676 1730.1000n 0.579176 1755.0000n 0.579176 1755.1000n 0.888122 1780.0000n 0.888122 1780.1000n 1.10466 1805.0000n 1.10466
+ 1805.1000n 0.992865 1830.0000n 0.992865 1830.1000n 1.12689 1855.0000n 1.12689 1855.1000n 0.794285 1880.0000n 0.794285 1880.1000n 0.835944 1905.0000n 0.835944
+ 1905.1000n 0.818028 1930.0000n 0.818028 1930.1000n 0.821013 1955.0000n 0.821013 1955.1000n 1.1552 1980.0000n 1.1552 1980.1000n 1.2298 2005.0000n 1.2298
+ 2005.1000n 1.15027 2030.0000n 1.15027 2030.1000n 0.793289 2055.0000n 0.793289 2055.1000n 0.805824 2080.0000n 0.805824 2080.1000n 0.822303 2105.0000n 0.822303
+ 2105.1000n 0.82648 2130.0000n 0.82648 2130.1000n 1.20605 2155.0000n 1.20605 2155.1000n 0.838832 2180.0000n 0.838832 2180.1000n 0.680225 2205.0000n 0.680225
+ 2205.1000n 1.19939 2230.0000n 1.19939 2230.1000n 0.936418 2255.0000n 0.936418 2255.1000n 0.631417 2280.0000n 0.631417 2280.1000n 0.875194 2305.0000n 0.875194
+ 2305.1000n 0.56232 2330.0000n 0.56232 2330.1000n 0.751094 2355.0000n 0.751094 2355.1000n 0.753257 2380.0000n 0.753257 2380.1000n 1.10972 2405.0000n 1.10972
+ 2405.1000n 1.01434 2430.0000n 1.01434 2430.1000n 0.712503 2455.0000n 0.712503 2455.1000n 0.574176 2480.0000n 0.574176 2480.1000n 0.620237 2505.0000n 0.620237
+ 2505.1000n 1.01267 2530.0000n 1.01267 2530.1000n 0.741505 2555.0000n 0.741505 2555.1000n 0.768069 2580.0000n 0.768069 2580.1000n 1.11113 2605.0000n 1.11113
+ 2605.1000n 0.867098 2630.0000n 0.867098 2630.1000n 1.01317 2655.0000n 1.01317 2655.1000n 0.683037 2680.0000n 0.683037 2680.1000n 0.670006 2705.0000n 0.670006
+ 2705.1000n 1.19783 2730.0000n 1.19783 2730.1000n 0.982414 2755.0000n 0.982414 2755.1000n 0.919113 2780.0000n 0.919113 2780.1000n 1.11639 2805.0000n 1.11639
+ 2805.1000n 0.803874 2830.0000n 0.803874 2830.1000n 0.809547 2855.0000n 0.809547 2855.1000n 1.10983 2880.0000n 1.10983 2880.1000n 0.806673 2905.0000n 0.806673
+ 2905.1000n 0.855503 2930.0000n 0.855503 2930.1000n 0.831785 2955.0000n 0.831785 2955.1000n 1.13902 2980.0000n 1.13902 2980.1000n 0.886044 3005.0000n 0.886044
+ 3005.1000n 1.08733 3030.0000n 1.08733 3030.1000n 1.03279 3055.0000n 1.03279 3055.1000n 0.874769 3080.0000n 0.874769 3080.1000n 0.703816 3105.0000n 0.703816
+ 3105.1000n 0.827167 3130.0000n 0.827167 3130.1000n 1.18683 3155.0000n 1.18683 3155.1000n 0.789737 3180.0000n 0.789737 3180.1000n 0.948063 3205.0000n 0.948063
+ 3205.1000n 1.23778 3230.0000n 1.23778 3230.1000n 0.835028 3255.0000n 0.835028 3255.1000n 0.848511 3280.0000n 0.848511 3280.1000n 0.850081 3305.0000n 0.850081
+ 3305.1000n 0.571602 3330.0000n 0.571602 3330.1000n 0.841706 3355.0000n 0.841706 3355.1000n 0.899402 3380.0000n 0.899402 3380.1000n 0.929088 3405.0000n 0.929088
+ 3405.1000n 1.1453 3430.0000n 1.1453 3430.1000n 1.17741 3455.0000n 1.17741 3455.1000n 0.624218 3480.0000n 0.624218 3480.1000n 0.556734 3505.0000n 0.556734
+ 3505.1000n 0.597955 3530.0000n 0.597955 3530.1000n 0.872287 3555.0000n 0.872287 3555.1000n 0.947636 3580.0000n 0.947636 3580.1000n 1.13654 3605.0000n 1.13654
+ 3605.1000n 0.66051 3630.0000n 0.66051 3630.1000n 0.996738 3655.0000n 0.996738 3655.1000n 0.875962 3680.0000n 0.875962 3680.1000n 1.04411 3705.0000n 1.04411
+ 3705.1000n 1.09008 3730.0000n 1.09008 3730.1000n 0.824445 3755.0000n 0.824445 3755.1000n 1.14904 3780.0000n 1.14904 3780.1000n 1.22183 3805.0000n 1.22183
+ 3805.1000n 1.07984 3830.0000n 1.07984 3830.1000n 0.760359 3855.0000n 0.760359 3855.1000n 0.776716 3880.0000n 0.776716 3880.1000n 0.703287 3905.0000n 0.703287
+ 3905.1000n 0.782057 3930.0000n 0.782057 3930.1000n 1.01813 3955.0000n 1.01813 3955.1000n 0.754228 3980.0000n 0.754228 3980.1000n 0.790829
+ )
vup_p up_p_src 0 pwl(
+ 0.0000n 0 30.0000n 0 30.1000n {vdd} 80.0000n {vdd} 80.1000n 0 130.0000n 0 130.1000n {vdd} 180.0000n {vdd}
+ 180.1000n 0 330.0000n 0 330.1000n {vdd} 355.0000n {vdd} 355.1000n 0 380.0000n 0 380.1000n {vdd} 405.0000n {vdd}
+ 405.1000n 0 455.0000n 0 455.1000n {vdd} 505.0000n {vdd} 505.1000n 0 580.0000n 0 580.1000n {vdd} 630.0000n {vdd}
+ 630.1000n 0 655.0000n 0 655.1000n {vdd} 730.0000n {vdd} 730.1000n 0 755.0000n 0 755.1000n {vdd} 805.0000n {vdd}
+ 805.1000n 0 1005.0000n 0 1005.1000n {vdd} 1030.0000n {vdd} 1030.1000n 0 1080.0000n 0 1080.1000n {vdd} 1105.0000n {vdd}
+ 1105.1000n 0 1180.0000n 0 1180.1000n {vdd} 1280.0000n {vdd} 1280.1000n 0 1505.0000n 0 1505.1000n {vdd} 1530.0000n {vdd}
+ 1530.1000n 0 1555.0000n 0 1555.1000n {vdd} 1605.0000n {vdd} 1605.1000n 0 1630.0000n 0 1630.1000n {vdd} 1655.0000n {vdd}
+ 1655.1000n 0 1680.0000n 0 1680.1000n {vdd} 1705.0000n {vdd} 1705.1000n 0 1730.0000n 0 1730.1000n {vdd} 1755.0000n {vdd}
+ 1755.1000n 0 1855.0000n 0 1855.1000n {vdd} 1880.0000n {vdd} 1880.1000n 0 2030.0000n 0 2030.1000n {vdd} 2080.0000n {vdd}
+ 2080.1000n 0 2180.0000n 0 2180.1000n {vdd} 2205.0000n {vdd} 2205.1000n 0 2255.0000n 0 2255.1000n {vdd} 2280.0000n {vdd}
+ 2280.1000n 0 2305.0000n 0 2305.1000n {vdd} 2380.0000n {vdd} 2380.1000n 0 2430.0000n 0 2430.1000n {vdd} 2505.0000n {vdd}
+ 2505.1000n 0 2530.0000n 0 2530.1000n {vdd} 2580.0000n {vdd} 2580.1000n 0 2655.0000n 0 2655.1000n {vdd} 2705.0000n {vdd}
+ 2705.1000n 0 2805.0000n 0 2805.1000n {vdd} 2855.0000n {vdd} 2855.1000n 0 2880.0000n 0 2880.1000n {vdd} 2905.0000n {vdd}
+ 2905.1000n 0 3080.0000n 0 3080.1000n {vdd} 3105.0000n {vdd} 3105.1000n 0 3155.0000n 0 3155.1000n {vdd} 3180.0000n {vdd}
+ 3180.1000n 0 3305.0000n 0 3305.1000n {vdd} 3330.0000n {vdd} 3330.1000n 0 3455.0000n 0 3455.1000n {vdd} 3530.0000n {vdd}
+ 3530.1000n 0 3605.0000n 0 3605.1000n {vdd} 3630.0000n {vdd} 3630.1000n 0 3830.0000n 0 3830.1000n {vdd} 3930.0000n {vdd}
+ 3930.1000n 0 3955.0000n 0 3955.1000n {vdd}
+ )
vdown_p down_p_src 0 pwl(
+ 0.0000n 0 180.0000n 0 180.1000n {vdd} 205.0000n {vdd} 205.1000n 0 305.0000n 0 305.1000n {vdd} 330.0000n {vdd}
+ 330.1000n 0 355.0000n 0 355.1000n {vdd} 380.0000n {vdd} 380.1000n 0 405.0000n 0 405.1000n {vdd} 430.0000n {vdd}
+ 430.1000n 0 505.0000n 0 505.1000n {vdd} 555.0000n {vdd} 555.1000n 0 805.0000n 0 805.1000n {vdd} 830.0000n {vdd}
+ 830.1000n 0 855.0000n 0 855.1000n {vdd} 930.0000n {vdd} 930.1000n 0 955.0000n 0 955.1000n {vdd} 980.0000n {vdd}
+ 980.1000n 0 1055.0000n 0 1055.1000n {vdd} 1080.0000n {vdd} 1080.1000n 0 1105.0000n 0 1105.1000n {vdd} 1130.0000n {vdd}
+ 1130.1000n 0 1155.0000n 0 1155.1000n {vdd} 1180.0000n {vdd} 1180.1000n 0 1280.0000n 0 1280.1000n {vdd} 1355.0000n {vdd}
+ 1355.1000n 0 1430.0000n 0 1430.1000n {vdd} 1505.0000n {vdd} 1505.1000n 0 1655.0000n 0 1655.1000n {vdd} 1680.0000n {vdd}
+ 1680.1000n 0 1705.0000n 0 1705.1000n {vdd} 1730.0000n {vdd} 1730.1000n 0 1780.0000n 0 1780.1000n {vdd} 1855.0000n {vdd}
+ 1855.1000n 0 1955.0000n 0 1955.1000n {vdd} 2030.0000n {vdd} 2030.1000n 0 2130.0000n 0 2130.1000n {vdd} 2155.0000n {vdd}
+ 2155.1000n 0 2205.0000n 0 2205.1000n {vdd} 2230.0000n {vdd} 2230.1000n 0 2380.0000n 0 2380.1000n {vdd} 2430.0000n {vdd}
+ 2430.1000n 0 2505.0000n 0 2505.1000n {vdd} 2530.0000n {vdd} 2530.1000n 0 2580.0000n 0 2580.1000n {vdd} 2605.0000n {vdd}
+ 2605.1000n 0 2630.0000n 0 2630.1000n {vdd} 2655.0000n {vdd} 2655.1000n 0 2705.0000n 0 2705.1000n {vdd} 2730.0000n {vdd}
+ 2730.1000n 0 2780.0000n 0 2780.1000n {vdd} 2805.0000n {vdd} 2805.1000n 0 2855.0000n 0 2855.1000n {vdd} 2880.0000n {vdd}
+ 2880.1000n 0 2955.0000n 0 2955.1000n {vdd} 2980.0000n {vdd} 2980.1000n 0 3005.0000n 0 3005.1000n {vdd} 3055.0000n {vdd}
+ 3055.1000n 0 3130.0000n 0 3130.1000n {vdd} 3155.0000n {vdd} 3155.1000n 0 3205.0000n 0 3205.1000n {vdd} 3230.0000n {vdd}
+ 3230.1000n 0 3405.0000n 0 3405.1000n {vdd} 3455.0000n {vdd} 3455.1000n 0 3580.0000n 0 3580.1000n {vdd} 3605.0000n {vdd}
+ 3605.1000n 0 3630.0000n 0 3630.1000n {vdd} 3655.0000n {vdd} 3655.1000n 0 3680.0000n 0 3680.1000n {vdd} 3730.0000n {vdd}
+ 3730.1000n 0 3755.0000n 0 3755.1000n {vdd} 3830.0000n {vdd} 3830.1000n 0 3930.0000n 0 3930.1000n {vdd} 3955.0000n {vdd}
+ 3955.1000n 0
+ )
vup_n up_n_src 0 pwl(
+ 0.0000n 0 180.0000n 0 180.1000n {vdd} 205.0000n {vdd} 205.1000n 0 305.0000n 0 305.1000n {vdd} 330.0000n {vdd}
+ 330.1000n 0 355.0000n 0 355.1000n {vdd} 380.0000n {vdd} 380.1000n 0 405.0000n 0 405.1000n {vdd} 430.0000n {vdd}
+ 430.1000n 0 505.0000n 0 505.1000n {vdd} 555.0000n {vdd} 555.1000n 0 805.0000n 0 805.1000n {vdd} 830.0000n {vdd}
+ 830.1000n 0 855.0000n 0 855.1000n {vdd} 930.0000n {vdd} 930.1000n 0 955.0000n 0 955.1000n {vdd} 980.0000n {vdd}
+ 980.1000n 0 1055.0000n 0 1055.1000n {vdd} 1080.0000n {vdd} 1080.1000n 0 1105.0000n 0 1105.1000n {vdd} 1130.0000n {vdd}
+ 1130.1000n 0 1155.0000n 0 1155.1000n {vdd} 1180.0000n {vdd} 1180.1000n 0 1280.0000n 0 1280.1000n {vdd} 1355.0000n {vdd}
+ 1355.1000n 0 1430.0000n 0 1430.1000n {vdd} 1505.0000n {vdd} 1505.1000n 0 1655.0000n 0 1655.1000n {vdd} 1680.0000n {vdd}
+ 1680.1000n 0 1705.0000n 0 1705.1000n {vdd} 1730.0000n {vdd} 1730.1000n 0 1780.0000n 0 1780.1000n {vdd} 1855.0000n {vdd}
+ 1855.1000n 0 1955.0000n 0 1955.1000n {vdd} 2030.0000n {vdd} 2030.1000n 0 2130.0000n 0 2130.1000n {vdd} 2155.0000n {vdd}
+ 2155.1000n 0 2205.0000n 0 2205.1000n {vdd} 2230.0000n {vdd} 2230.1000n 0 2380.0000n 0 2380.1000n {vdd} 2430.0000n {vdd}
+ 2430.1000n 0 2505.0000n 0 2505.1000n {vdd} 2530.0000n {vdd} 2530.1000n 0 2580.0000n 0 2580.1000n {vdd} 2605.0000n {vdd}
+ 2605.1000n 0 2630.0000n 0 2630.1000n {vdd} 2655.0000n {vdd} 2655.1000n 0 2705.0000n 0 2705.1000n {vdd} 2730.0000n {vdd}
+ 2730.1000n 0 2780.0000n 0 2780.1000n {vdd} 2805.0000n {vdd} 2805.1000n 0 2855.0000n 0 2855.1000n {vdd} 2880.0000n {vdd}
+ 2880.1000n 0 2955.0000n 0 2955.1000n {vdd} 2980.0000n {vdd} 2980.1000n 0 3005.0000n 0 3005.1000n {vdd} 3055.0000n {vdd}
+ 3055.1000n 0 3130.0000n 0 3130.1000n {vdd} 3155.0000n {vdd} 3155.1000n 0 3205.0000n 0 3205.1000n {vdd} 3230.0000n {vdd}
+ 3230.1000n 0 3405.0000n 0 3405.1000n {vdd} 3455.0000n {vdd} 3455.1000n 0 3580.0000n 0 3580.1000n {vdd} 3605.0000n {vdd}
+ 3605.1000n 0 3630.0000n 0 3630.1000n {vdd} 3655.0000n {vdd} 3655.1000n 0 3680.0000n 0 3680.1000n {vdd} 3730.0000n {vdd}
+ 3730.1000n 0 3755.0000n 0 3755.1000n {vdd} 3830.0000n {vdd} 3830.1000n 0 3930.0000n 0 3930.1000n {vdd} 3955.0000n {vdd}
+ 3955.1000n 0
+ )
vdown_n down_n_src 0 pwl(
+ 0.0000n 0 30.0000n 0 30.1000n {vdd} 80.0000n {vdd} 80.1000n 0 130.0000n 0 130.1000n {vdd} 180.0000n {vdd}
+ 180.1000n 0 330.0000n 0 330.1000n {vdd} 355.0000n {vdd} 355.1000n 0 380.0000n 0 380.1000n {vdd} 405.0000n {vdd}
+ 405.1000n 0 455.0000n 0 455.1000n {vdd} 505.0000n {vdd} 505.1000n 0 580.0000n 0 580.1000n {vdd} 630.0000n {vdd}
+ 630.1000n 0 655.0000n 0 655.1000n {vdd} 730.0000n {vdd} 730.1000n 0 755.0000n 0 755.1000n {vdd} 805.0000n {vdd}
+ 805.1000n 0 1005.0000n 0 1005.1000n {vdd} 1030.0000n {vdd} 1030.1000n 0 1080.0000n 0 1080.1000n {vdd} 1105.0000n {vdd}
+ 1105.1000n 0 1180.0000n 0 1180.1000n {vdd} 1280.0000n {vdd} 1280.1000n 0 1505.0000n 0 1505.1000n {vdd} 1530.0000n {vdd}
+ 1530.1000n 0 1555.0000n 0 1555.1000n {vdd} 1605.0000n {vdd} 1605.1000n 0 1630.0000n 0 1630.1000n {vdd} 1655.0000n {vdd}
+ 1655.1000n 0 1680.0000n 0 1680.1000n {vdd} 1705.0000n {vdd} 1705.1000n 0 1730.0000n 0 1730.1000n {vdd} 1755.0000n {vdd}
+ 1755.1000n 0 1855.0000n 0 1855.1000n {vdd} 1880.0000n {vdd} 1880.1000n 0 2030.0000n 0 2030.1000n {vdd} 2080.0000n {vdd}
+ 2080.1000n 0 2180.0000n 0 2180.1000n {vdd} 2205.0000n {vdd} 2205.1000n 0 2255.0000n 0 2255.1000n {vdd} 2280.0000n {vdd}
+ 2280.1000n 0 2305.0000n 0 2305.1000n {vdd} 2380.0000n {vdd} 2380.1000n 0 2430.0000n 0 2430.1000n {vdd} 2505.0000n {vdd}
+ 2505.1000n 0 2530.0000n 0 2530.1000n {vdd} 2580.0000n {vdd} 2580.1000n 0 2655.0000n 0 2655.1000n {vdd} 2705.0000n {vdd}
+ 2705.1000n 0 2805.0000n 0 2805.1000n {vdd} 2855.0000n {vdd} 2855.1000n 0 2880.0000n 0 2880.1000n {vdd} 2905.0000n {vdd}
+ 2905.1000n 0 3080.0000n 0 3080.1000n {vdd} 3105.0000n {vdd} 3105.1000n 0 3155.0000n 0 3155.1000n {vdd} 3180.0000n {vdd}
+ 3180.1000n 0 3305.0000n 0 3305.1000n {vdd} 3330.0000n {vdd} 3330.1000n 0 3455.0000n 0 3455.1000n {vdd} 3530.0000n {vdd}
+ 3530.1000n 0 3605.0000n 0 3605.1000n {vdd} 3630.0000n {vdd} 3630.1000n 0 3830.0000n 0 3830.1000n {vdd} 3930.0000n {vdd}
+ 3930.1000n 0 3955.0000n 0 3955.1000n {vdd}
+ )
