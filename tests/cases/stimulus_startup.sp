* startup timing and MDAC stimulus, written by tests/cases/make_stimulus.py (seed 20261219); do not edit
.param stim_start=5e-09 stim_stop=2.505e-06 stim_first_load=18 stim_cycles=100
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
+ 2492.6000n 0
+ )
vtrack_src track_src 0 pwl(
+ 0.0000n {vdd} 467.4000n {vdd} 467.5000n 0 480.3000n 0 480.4000n {vdd} 492.4000n {vdd} 492.5000n 0 505.3000n 0
+ 505.4000n {vdd} 517.4000n {vdd} 517.5000n 0 530.3000n 0 530.4000n {vdd} 542.4000n {vdd} 542.5000n 0 555.3000n 0
+ 555.4000n {vdd} 567.4000n {vdd} 567.5000n 0 580.3000n 0 580.4000n {vdd} 592.4000n {vdd} 592.5000n 0 605.3000n 0
+ 605.4000n {vdd} 617.4000n {vdd} 617.5000n 0 630.3000n 0 630.4000n {vdd} 642.4000n {vdd} 642.5000n 0 655.3000n 0
+ 655.4000n {vdd} 667.4000n {vdd} 667.5000n 0 680.3000n 0 680.4000n {vdd} 692.4000n {vdd} 692.5000n 0 705.3000n 0
+ 705.4000n {vdd} 717.4000n {vdd} 717.5000n 0 730.3000n 0 730.4000n {vdd} 742.4000n {vdd} 742.5000n 0 755.3000n 0
+ 755.4000n {vdd} 767.4000n {vdd} 767.5000n 0 780.3000n 0 780.4000n {vdd} 792.4000n {vdd} 792.5000n 0 805.3000n 0
+ 805.4000n {vdd} 817.4000n {vdd} 817.5000n 0 830.3000n 0 830.4000n {vdd} 842.4000n {vdd} 842.5000n 0 855.3000n 0
+ 855.4000n {vdd} 867.4000n {vdd} 867.5000n 0 880.3000n 0 880.4000n {vdd} 892.4000n {vdd} 892.5000n 0 905.3000n 0
+ 905.4000n {vdd} 917.4000n {vdd} 917.5000n 0 930.3000n 0 930.4000n {vdd} 942.4000n {vdd} 942.5000n 0 955.3000n 0
+ 955.4000n {vdd} 967.4000n {vdd} 967.5000n 0 980.3000n 0 980.4000n {vdd} 992.4000n {vdd} 992.5000n 0 1005.3000n 0
+ 1005.4000n {vdd} 1017.4000n {vdd} 1017.5000n 0 1030.3000n 0 1030.4000n {vdd} 1042.4000n {vdd} 1042.5000n 0 1055.3000n 0
+ 1055.4000n {vdd} 1067.4000n {vdd} 1067.5000n 0 1080.3000n 0 1080.4000n {vdd} 1092.4000n {vdd} 1092.5000n 0 1105.3000n 0
+ 1105.4000n {vdd} 1117.4000n {vdd} 1117.5000n 0 1130.3000n 0 1130.4000n {vdd} 1142.4000n {vdd} 1142.5000n 0 1155.3000n 0
+ 1155.4000n {vdd} 1167.4000n {vdd} 1167.5000n 0 1180.3000n 0 1180.4000n {vdd} 1192.4000n {vdd} 1192.5000n 0 1205.3000n 0
+ 1205.4000n {vdd} 1217.4000n {vdd} 1217.5000n 0 1230.3000n 0 1230.4000n {vdd} 1242.4000n {vdd} 1242.5000n 0 1255.3000n 0
+ 1255.4000n {vdd} 1267.4000n {vdd} 1267.5000n 0 1280.3000n 0 1280.4000n {vdd} 1292.4000n {vdd} 1292.5000n 0 1305.3000n 0
+ 1305.4000n {vdd} 1317.4000n {vdd} 1317.5000n 0 1330.3000n 0 1330.4000n {vdd} 1342.4000n {vdd} 1342.5000n 0 1355.3000n 0
+ 1355.4000n {vdd} 1367.4000n {vdd} 1367.5000n 0 1380.3000n 0 1380.4000n {vdd} 1392.4000n {vdd} 1392.5000n 0 1405.3000n 0
+ 1405.4000n {vdd} 1417.4000n {vdd} 1417.5000n 0 1430.3000n 0 1430.4000n {vdd} 1442.4000n {vdd} 1442.5000n 0 1455.3000n 0
+ 1455.4000n {vdd} 1467.4000n {vdd} 1467.5000n 0 1480.3000n 0 1480.4000n {vdd} 1492.4000n {vdd} 1492.5000n 0 1505.3000n 0
+ 1505.4000n {vdd} 1517.4000n {vdd} 1517.5000n 0 1530.3000n 0 1530.4000n {vdd} 1542.4000n {vdd} 1542.5000n 0 1555.3000n 0
+ 1555.4000n {vdd} 1567.4000n {vdd} 1567.5000n 0 1580.3000n 0 1580.4000n {vdd} 1592.4000n {vdd} 1592.5000n 0 1605.3000n 0
+ 1605.4000n {vdd} 1617.4000n {vdd} 1617.5000n 0 1630.3000n 0 1630.4000n {vdd} 1642.4000n {vdd} 1642.5000n 0 1655.3000n 0
+ 1655.4000n {vdd} 1667.4000n {vdd} 1667.5000n 0 1680.3000n 0 1680.4000n {vdd} 1692.4000n {vdd} 1692.5000n 0 1705.3000n 0
+ 1705.4000n {vdd} 1717.4000n {vdd} 1717.5000n 0 1730.3000n 0 1730.4000n {vdd} 1742.4000n {vdd} 1742.5000n 0 1755.3000n 0
+ 1755.4000n {vdd} 1767.4000n {vdd} 1767.5000n 0 1780.3000n 0 1780.4000n {vdd} 1792.4000n {vdd} 1792.5000n 0 1805.3000n 0
+ 1805.4000n {vdd} 1817.4000n {vdd} 1817.5000n 0 1830.3000n 0 1830.4000n {vdd} 1842.4000n {vdd} 1842.5000n 0 1855.3000n 0
+ 1855.4000n {vdd} 1867.4000n {vdd} 1867.5000n 0 1880.3000n 0 1880.4000n {vdd} 1892.4000n {vdd} 1892.5000n 0 1905.3000n 0
+ 1905.4000n {vdd} 1917.4000n {vdd} 1917.5000n 0 1930.3000n 0 1930.4000n {vdd} 1942.4000n {vdd} 1942.5000n 0 1955.3000n 0
+ 1955.4000n {vdd} 1967.4000n {vdd} 1967.5000n 0 1980.3000n 0 1980.4000n {vdd} 1992.4000n {vdd} 1992.5000n 0 2005.3000n 0
+ 2005.4000n {vdd} 2017.4000n {vdd} 2017.5000n 0 2030.3000n 0 2030.4000n {vdd} 2042.4000n {vdd} 2042.5000n 0 2055.3000n 0
+ 2055.4000n {vdd} 2067.4000n {vdd} 2067.5000n 0 2080.3000n 0 2080.4000n {vdd} 2092.4000n {vdd} 2092.5000n 0 2105.3000n 0
+ 2105.4000n {vdd} 2117.4000n {vdd} 2117.5000n 0 2130.3000n 0 2130.4000n {vdd} 2142.4000n {vdd} 2142.5000n 0 2155.3000n 0
+ 2155.4000n {vdd} 2167.4000n {vdd} 2167.5000n 0 2180.3000n 0 2180.4000n {vdd} 2192.4000n {vdd} 2192.5000n 0 2205.3000n 0
+ 2205.4000n {vdd} 2217.4000n {vdd} 2217.5000n 0 2230.3000n 0 2230.4000n {vdd} 2242.4000n {vdd} 2242.5000n 0 2255.3000n 0
+ 2255.4000n {vdd} 2267.4000n {vdd} 2267.5000n 0 2280.3000n 0 2280.4000n {vdd} 2292.4000n {vdd} 2292.5000n 0 2305.3000n 0
+ 2305.4000n {vdd} 2317.4000n {vdd} 2317.5000n 0 2330.3000n 0 2330.4000n {vdd} 2342.4000n {vdd} 2342.5000n 0 2355.3000n 0
+ 2355.4000n {vdd} 2367.4000n {vdd} 2367.5000n 0 2380.3000n 0 2380.4000n {vdd} 2392.4000n {vdd} 2392.5000n 0 2405.3000n 0
+ 2405.4000n {vdd} 2417.4000n {vdd} 2417.5000n 0 2430.3000n 0 2430.4000n {vdd} 2442.4000n {vdd} 2442.5000n 0 2455.3000n 0
+ 2455.4000n {vdd} 2467.4000n {vdd} 2467.5000n 0 2480.3000n 0 2480.4000n {vdd} 2492.4000n {vdd} 2492.5000n 0
+ )
vamp_src amp_src 0 pwl(
+ 0.0000n 0 467.6000n 0 467.7000n {vdd} 472.4000n {vdd} 472.5000n 0 492.6000n 0 492.7000n {vdd} 497.4000n {vdd}
+ 497.5000n 0 517.6000n 0 517.7000n {vdd} 522.4000n {vdd} 522.5000n 0 542.6000n 0 542.7000n {vdd} 547.4000n {vdd}
+ 547.5000n 0 567.6000n 0 567.7000n {vdd} 572.4000n {vdd} 572.5000n 0 592.6000n 0 592.7000n {vdd} 597.4000n {vdd}
+ 597.5000n 0 617.6000n 0 617.7000n {vdd} 622.4000n {vdd} 622.5000n 0 642.6000n 0 642.7000n {vdd} 647.4000n {vdd}
+ 647.5000n 0 667.6000n 0 667.7000n {vdd} 672.4000n {vdd} 672.5000n 0 692.6000n 0 692.7000n {vdd} 697.4000n {vdd}
+ 697.5000n 0 717.6000n 0 717.7000n {vdd} 722.4000n {vdd} 722.5000n 0 742.6000n 0 742.7000n {vdd} 747.4000n {vdd}
+ 747.5000n 0 767.6000n 0 767.7000n {vdd} 772.4000n {vdd} 772.5000n 0 792.6000n 0 792.7000n {vdd} 797.4000n {vdd}
+ 797.5000n 0 817.6000n 0 817.7000n {vdd} 822.4000n {vdd} 822.5000n 0 842.6000n 0 842.7000n {vdd} 847.4000n {vdd}
+ 847.5000n 0 867.6000n 0 867.7000n {vdd} 872.4000n {vdd} 872.5000n 0 892.6000n 0 892.7000n {vdd} 897.4000n {vdd}
+ 897.5000n 0 917.6000n 0 917.7000n {vdd} 922.4000n {vdd} 922.5000n 0 942.6000n 0 942.7000n {vdd} 947.4000n {vdd}
+ 947.5000n 0 967.6000n 0 967.7000n {vdd} 972.4000n {vdd} 972.5000n 0 992.6000n 0 992.7000n {vdd} 997.4000n {vdd}
+ 997.5000n 0 1017.6000n 0 1017.7000n {vdd} 1022.4000n {vdd} 1022.5000n 0 1042.6000n 0 1042.7000n {vdd} 1047.4000n {vdd}
+ 1047.5000n 0 1067.6000n 0 1067.7000n {vdd} 1072.4000n {vdd} 1072.5000n 0 1092.6000n 0 1092.7000n {vdd} 1097.4000n {vdd}
+ 1097.5000n 0 1117.6000n 0 1117.7000n {vdd} 1122.4000n {vdd} 1122.5000n 0 1142.6000n 0 1142.7000n {vdd} 1147.4000n {vdd}
+ 1147.5000n 0 1167.6000n 0 1167.7000n {vdd} 1172.4000n {vdd} 1172.5000n 0 1192.6000n 0 1192.7000n {vdd} 1197.4000n {vdd}
+ 1197.5000n 0 1217.6000n 0 1217.7000n {vdd} 1222.4000n {vdd} 1222.5000n 0 1242.6000n 0 1242.7000n {vdd} 1247.4000n {vdd}
+ 1247.5000n 0 1267.6000n 0 1267.7000n {vdd} 1272.4000n {vdd} 1272.5000n 0 1292.6000n 0 1292.7000n {vdd} 1297.4000n {vdd}
+ 1297.5000n 0 1317.6000n 0 1317.7000n {vdd} 1322.4000n {vdd} 1322.5000n 0 1342.6000n 0 1342.7000n {vdd} 1347.4000n {vdd}
+ 1347.5000n 0 1367.6000n 0 1367.7000n {vdd} 1372.4000n {vdd} 1372.5000n 0 1392.6000n 0 1392.7000n {vdd} 1397.4000n {vdd}
+ 1397.5000n 0 1417.6000n 0 1417.7000n {vdd} 1422.4000n {vdd} 1422.5000n 0 1442.6000n 0 1442.7000n {vdd} 1447.4000n {vdd}
+ 1447.5000n 0 1467.6000n 0 1467.7000n {vdd} 1472.4000n {vdd} 1472.5000n 0 1492.6000n 0 1492.7000n {vdd} 1497.4000n {vdd}
+ 1497.5000n 0 1517.6000n 0 1517.7000n {vdd} 1522.4000n {vdd} 1522.5000n 0 1542.6000n 0 1542.7000n {vdd} 1547.4000n {vdd}
+ 1547.5000n 0 1567.6000n 0 1567.7000n {vdd} 1572.4000n {vdd} 1572.5000n 0 1592.6000n 0 1592.7000n {vdd} 1597.4000n {vdd}
+ 1597.5000n 0 1617.6000n 0 1617.7000n {vdd} 1622.4000n {vdd} 1622.5000n 0 1642.6000n 0 1642.7000n {vdd} 1647.4000n {vdd}
+ 1647.5000n 0 1667.6000n 0 1667.7000n {vdd} 1672.4000n {vdd} 1672.5000n 0 1692.6000n 0 1692.7000n {vdd} 1697.4000n {vdd}
+ 1697.5000n 0 1717.6000n 0 1717.7000n {vdd} 1722.4000n {vdd} 1722.5000n 0 1742.6000n 0 1742.7000n {vdd} 1747.4000n {vdd}
+ 1747.5000n 0 1767.6000n 0 1767.7000n {vdd} 1772.4000n {vdd} 1772.5000n 0 1792.6000n 0 1792.7000n {vdd} 1797.4000n {vdd}
+ 1797.5000n 0 1817.6000n 0 1817.7000n {vdd} 1822.4000n {vdd} 1822.5000n 0 1842.6000n 0 1842.7000n {vdd} 1847.4000n {vdd}
+ 1847.5000n 0 1867.6000n 0 1867.7000n {vdd} 1872.4000n {vdd} 1872.5000n 0 1892.6000n 0 1892.7000n {vdd} 1897.4000n {vdd}
+ 1897.5000n 0 1917.6000n 0 1917.7000n {vdd} 1922.4000n {vdd} 1922.5000n 0 1942.6000n 0 1942.7000n {vdd} 1947.4000n {vdd}
+ 1947.5000n 0 1967.6000n 0 1967.7000n {vdd} 1972.4000n {vdd} 1972.5000n 0 1992.6000n 0 1992.7000n {vdd} 1997.4000n {vdd}
+ 1997.5000n 0 2017.6000n 0 2017.7000n {vdd} 2022.4000n {vdd} 2022.5000n 0 2042.6000n 0 2042.7000n {vdd} 2047.4000n {vdd}
+ 2047.5000n 0 2067.6000n 0 2067.7000n {vdd} 2072.4000n {vdd} 2072.5000n 0 2092.6000n 0 2092.7000n {vdd} 2097.4000n {vdd}
+ 2097.5000n 0 2117.6000n 0 2117.7000n {vdd} 2122.4000n {vdd} 2122.5000n 0 2142.6000n 0 2142.7000n {vdd} 2147.4000n {vdd}
+ 2147.5000n 0 2167.6000n 0 2167.7000n {vdd} 2172.4000n {vdd} 2172.5000n 0 2192.6000n 0 2192.7000n {vdd} 2197.4000n {vdd}
+ 2197.5000n 0 2217.6000n 0 2217.7000n {vdd} 2222.4000n {vdd} 2222.5000n 0 2242.6000n 0 2242.7000n {vdd} 2247.4000n {vdd}
+ 2247.5000n 0 2267.6000n 0 2267.7000n {vdd} 2272.4000n {vdd} 2272.5000n 0 2292.6000n 0 2292.7000n {vdd} 2297.4000n {vdd}
+ 2297.5000n 0 2317.6000n 0 2317.7000n {vdd} 2322.4000n {vdd} 2322.5000n 0 2342.6000n 0 2342.7000n {vdd} 2347.4000n {vdd}
+ 2347.5000n 0 2367.6000n 0 2367.7000n {vdd} 2372.4000n {vdd} 2372.5000n 0 2392.6000n 0 2392.7000n {vdd} 2397.4000n {vdd}
+ 2397.5000n 0 2417.6000n 0 2417.7000n {vdd} 2422.4000n {vdd} 2422.5000n 0 2442.6000n 0 2442.7000n {vdd} 2447.4000n {vdd}
+ 2447.5000n 0 2467.6000n 0 2467.7000n {vdd} 2472.4000n {vdd} 2472.5000n 0 2492.6000n 0 2492.7000n {vdd} 2497.4000n {vdd}
+ 2497.5000n 0
+ )
vfine_src fine_src 0 pwl(
+ 0.0000n 0 472.6000n 0 472.7000n {vdd} 479.9200n {vdd} 480.0200n 0 497.6000n 0 497.7000n {vdd} 504.9200n {vdd}
+ 505.0200n 0 522.6000n 0 522.7000n {vdd} 529.9200n {vdd} 530.0200n 0 547.6000n 0 547.7000n {vdd} 554.9200n {vdd}
+ 555.0200n 0 572.6000n 0 572.7000n {vdd} 579.9200n {vdd} 580.0200n 0 597.6000n 0 597.7000n {vdd} 604.9200n {vdd}
+ 605.0200n 0 622.6000n 0 622.7000n {vdd} 629.9200n {vdd} 630.0200n 0 647.6000n 0 647.7000n {vdd} 654.9200n {vdd}
+ 655.0200n 0 672.6000n 0 672.7000n {vdd} 679.9200n {vdd} 680.0200n 0 697.6000n 0 697.7000n {vdd} 704.9200n {vdd}
+ 705.0200n 0 722.6000n 0 722.7000n {vdd} 729.9200n {vdd} 730.0200n 0 747.6000n 0 747.7000n {vdd} 754.9200n {vdd}
+ 755.0200n 0 772.6000n 0 772.7000n {vdd} 779.9200n {vdd} 780.0200n 0 797.6000n 0 797.7000n {vdd} 804.9200n {vdd}
+ 805.0200n 0 822.6000n 0 822.7000n {vdd} 829.9200n {vdd} 830.0200n 0 847.6000n 0 847.7000n {vdd} 854.9200n {vdd}
+ 855.0200n 0 872.6000n 0 872.7000n {vdd} 879.9200n {vdd} 880.0200n 0 897.6000n 0 897.7000n {vdd} 904.9200n {vdd}
+ 905.0200n 0 922.6000n 0 922.7000n {vdd} 929.9200n {vdd} 930.0200n 0 947.6000n 0 947.7000n {vdd} 954.9200n {vdd}
+ 955.0200n 0 972.6000n 0 972.7000n {vdd} 979.9200n {vdd} 980.0200n 0 997.6000n 0 997.7000n {vdd} 1004.9200n {vdd}
+ 1005.0200n 0 1022.6000n 0 1022.7000n {vdd} 1029.9200n {vdd} 1030.0200n 0 1047.6000n 0 1047.7000n {vdd} 1054.9200n {vdd}
+ 1055.0200n 0 1072.6000n 0 1072.7000n {vdd} 1079.9200n {vdd} 1080.0200n 0 1097.6000n 0 1097.7000n {vdd} 1104.9200n {vdd}
+ 1105.0200n 0 1122.6000n 0 1122.7000n {vdd} 1129.9200n {vdd} 1130.0200n 0 1147.6000n 0 1147.7000n {vdd} 1154.9200n {vdd}
+ 1155.0200n 0 1172.6000n 0 1172.7000n {vdd} 1179.9200n {vdd} 1180.0200n 0 1197.6000n 0 1197.7000n {vdd} 1204.9200n {vdd}
+ 1205.0200n 0 1222.6000n 0 1222.7000n {vdd} 1229.9200n {vdd} 1230.0200n 0 1247.6000n 0 1247.7000n {vdd} 1254.9200n {vdd}
+ 1255.0200n 0 1272.6000n 0 1272.7000n {vdd} 1279.9200n {vdd} 1280.0200n 0 1297.6000n 0 1297.7000n {vdd} 1304.9200n {vdd}
+ 1305.0200n 0 1322.6000n 0 1322.7000n {vdd} 1329.9200n {vdd} 1330.0200n 0 1347.6000n 0 1347.7000n {vdd} 1354.9200n {vdd}
+ 1355.0200n 0 1372.6000n 0 1372.7000n {vdd} 1379.9200n {vdd} 1380.0200n 0 1397.6000n 0 1397.7000n {vdd} 1404.9200n {vdd}
+ 1405.0200n 0 1422.6000n 0 1422.7000n {vdd} 1429.9200n {vdd} 1430.0200n 0 1447.6000n 0 1447.7000n {vdd} 1454.9200n {vdd}
+ 1455.0200n 0 1472.6000n 0 1472.7000n {vdd} 1479.9200n {vdd} 1480.0200n 0 1497.6000n 0 1497.7000n {vdd} 1504.9200n {vdd}
+ 1505.0200n 0 1522.6000n 0 1522.7000n {vdd} 1529.9200n {vdd} 1530.0200n 0 1547.6000n 0 1547.7000n {vdd} 1554.9200n {vdd}
+ 1555.0200n 0 1572.6000n 0 1572.7000n {vdd} 1579.9200n {vdd} 1580.0200n 0 1597.6000n 0 1597.7000n {vdd} 1604.9200n {vdd}
+ 1605.0200n 0 1622.6000n 0 1622.7000n {vdd} 1629.9200n {vdd} 1630.0200n 0 1647.6000n 0 1647.7000n {vdd} 1654.9200n {vdd}
+ 1655.0200n 0 1672.6000n 0 1672.7000n {vdd} 1679.9200n {vdd} 1680.0200n 0 1697.6000n 0 1697.7000n {vdd} 1704.9200n {vdd}
+ 1705.0200n 0 1722.6000n 0 1722.7000n {vdd} 1729.9200n {vdd} 1730.0200n 0 1747.6000n 0 1747.7000n {vdd} 1754.9200n {vdd}
+ 1755.0200n 0 1772.6000n 0 1772.7000n {vdd} 1779.9200n {vdd} 1780.0200n 0 1797.6000n 0 1797.7000n {vdd} 1804.9200n {vdd}
+ 1805.0200n 0 1822.6000n 0 1822.7000n {vdd} 1829.9200n {vdd} 1830.0200n 0 1847.6000n 0 1847.7000n {vdd} 1854.9200n {vdd}
+ 1855.0200n 0 1872.6000n 0 1872.7000n {vdd} 1879.9200n {vdd} 1880.0200n 0 1897.6000n 0 1897.7000n {vdd} 1904.9200n {vdd}
+ 1905.0200n 0 1922.6000n 0 1922.7000n {vdd} 1929.9200n {vdd} 1930.0200n 0 1947.6000n 0 1947.7000n {vdd} 1954.9200n {vdd}
+ 1955.0200n 0 1972.6000n 0 1972.7000n {vdd} 1979.9200n {vdd} 1980.0200n 0 1997.6000n 0 1997.7000n {vdd} 2004.9200n {vdd}
+ 2005.0200n 0 2022.6000n 0 2022.7000n {vdd} 2029.9200n {vdd} 2030.0200n 0 2047.6000n 0 2047.7000n {vdd} 2054.9200n {vdd}
+ 2055.0200n 0 2072.6000n 0 2072.7000n {vdd} 2079.9200n {vdd} 2080.0200n 0 2097.6000n 0 2097.7000n {vdd} 2104.9200n {vdd}
+ 2105.0200n 0 2122.6000n 0 2122.7000n {vdd} 2129.9200n {vdd} 2130.0200n 0 2147.6000n 0 2147.7000n {vdd} 2154.9200n {vdd}
+ 2155.0200n 0 2172.6000n 0 2172.7000n {vdd} 2179.9200n {vdd} 2180.0200n 0 2197.6000n 0 2197.7000n {vdd} 2204.9200n {vdd}
+ 2205.0200n 0 2222.6000n 0 2222.7000n {vdd} 2229.9200n {vdd} 2230.0200n 0 2247.6000n 0 2247.7000n {vdd} 2254.9200n {vdd}
+ 2255.0200n 0 2272.6000n 0 2272.7000n {vdd} 2279.9200n {vdd} 2280.0200n 0 2297.6000n 0 2297.7000n {vdd} 2304.9200n {vdd}
+ 2305.0200n 0 2322.6000n 0 2322.7000n {vdd} 2329.9200n {vdd} 2330.0200n 0 2347.6000n 0 2347.7000n {vdd} 2354.9200n {vdd}
+ 2355.0200n 0 2372.6000n 0 2372.7000n {vdd} 2379.9200n {vdd} 2380.0200n 0 2397.6000n 0 2397.7000n {vdd} 2404.9200n {vdd}
+ 2405.0200n 0 2422.6000n 0 2422.7000n {vdd} 2429.9200n {vdd} 2430.0200n 0 2447.6000n 0 2447.7000n {vdd} 2454.9200n {vdd}
+ 2455.0200n 0 2472.6000n 0 2472.7000n {vdd} 2479.9200n {vdd} 2480.0200n 0 2497.6000n 0 2497.7000n {vdd} 2504.9200n {vdd}
+ 2505.0200n 0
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
+ 2405.1000n 0.78566 2430.0000n 0.78566 2430.1000n 1.0875 2455.0000n 1.0875 2455.1000n 1.22582 2480.0000n 1.22582 2480.1000n 1.17976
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
+ 2405.1000n 1.01434 2430.0000n 1.01434 2430.1000n 0.712503 2455.0000n 0.712503 2455.1000n 0.574176 2480.0000n 0.574176 2480.1000n 0.620237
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
+ 2280.1000n 0 2305.0000n 0 2305.1000n {vdd} 2380.0000n {vdd} 2380.1000n 0 2430.0000n 0 2430.1000n {vdd}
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
+ 2430.1000n 0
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
+ 2430.1000n 0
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
+ 2280.1000n 0 2305.0000n 0 2305.1000n {vdd} 2380.0000n {vdd} 2380.1000n 0 2430.0000n 0 2430.1000n {vdd}
+ )
