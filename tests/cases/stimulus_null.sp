* null timing and MDAC stimulus, written by tests/cases/make_stimulus.py (seed 20261219); do not edit
.param stim_start=5e-09 stim_stop=2.105e-06 stim_first_load=1000000000 stim_cycles=84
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
+ 2092.6000n 0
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
+ 2005.1000n 0.649736 2030.0000n 0.649736 2030.1000n 1.00671 2055.0000n 1.00671 2055.1000n 0.994176 2080.0000n 0.994176 2080.1000n 0.977697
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
+ 2005.1000n 1.15027 2030.0000n 1.15027 2030.1000n 0.793289 2055.0000n 0.793289 2055.1000n 0.805824 2080.0000n 0.805824 2080.1000n 0.822303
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
+ 2080.1000n 0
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
+ 1855.1000n 0 1955.0000n 0 1955.1000n {vdd} 2030.0000n {vdd} 2030.1000n 0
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
+ 1855.1000n 0 1955.0000n 0 1955.1000n {vdd} 2030.0000n {vdd} 2030.1000n 0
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
+ 2080.1000n 0
+ )
