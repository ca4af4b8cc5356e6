# Crossed corners

The locked corners pair the slow process with 1.62 V and the fast process with 1.98 V and
-40 C. The specification allows any supply from 1.62 to 1.98 V and any temperature from -40 to
85 C, and the kit also has the skewed processes and independent passive corners, so we ran
each block's shortest bench once at the crossings that the locked set leaves out. These runs
are outside CI and judge nothing for sign-off. The configuration is
`benches/crossed_corners.toml`, and `make crossed` runs it (`make crossed CROSSED=ff_hot` for one
crossing, `CROSSED_BENCHES=precharge` for one bench).

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 | -40 | high (the locked ss_cold, kept as reference) |
| ff_hot_low_supply | ff | 1.62 | 85 | low |
| ff_hot | ff | 1.98 | 85 | low |
| sf_cold | sf | 1.62 | -40 | nominal |
| sf_hot | sf | 1.62 | 85 | nominal |
| fs_cold | fs | 1.62 | -40 | nominal |
| fs_hot | fs | 1.62 | 85 | nominal |
| ss_cold_low_rc | ss | 1.62 | -40 | low |
| ff_cold_high_rc | ff | 1.98 | -40 | high |

The skewed processes keep nominal passives, because the point of those corners is the device
skew. The references are 1.25, 0.55 and 0.9 V and the clock 40 MHz at every crossing.

## How the runs were made

`signoff run` does not suit this configuration. The configuration can't include the locked
limits (included corners add up, so it would run the four locked corners as well), which fails
the lock check, and a whole run also starts the library and stand-in checks. `signoff sim`
runs the named benches at the named corners, prints every figure and still judges the rows, so
`make crossed` uses it with two ngspice processes:

    signoff sim benches/crossed_corners.toml packet switches precharge --corner <all nine> -j 2
    signoff sim benches/crossed_corners.toml resolve pairs trim --corner <all nine> -j 2

Both ran on commit e93fb6b. Those runs used that commit's simulator settings, `reltol=1e-3 klu`, before trtol=1 and bypass=1 were adopted for every bench; the configuration now carries the project's settings, and the comparators have changed since (comparator_nmos resized, comparator_pmos with a symmetric ready gate), so the comparator tables below are from the earlier cells and settings. The comparator cells at that commit are the ones of 8b41f7d, so the
comparator figures below belong to those cells and go stale when the comparators are resized.
The precharge bench was run again after the fix described below. A trim run takes about 6 CPU
minutes a crossing and the other benches under a minute each, so the whole set is about an hour
of CPU.

## Results

A figure in bold misses its row. "none" means that the run gave no value for the row.

### packet (packet_source, packet_sink, packet_cell, phase_generator)

| Figure | ss_cold | ff_hot_low_supply | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_cold_high_rc | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| packet_source_fc | 225.9 | 172.3 | 241.7 | 197.7 | 195.9 | 195.3 | 200.4 | 171.3 | 308.1 | at least 131 |
| packet_sink_fc | 246.7 | 185.9 | 216.4 | 214.7 | 214.4 | 215.2 | 215.7 | 187.0 | 286.6 | at least 131 |
| packet_node_beyond_mv | 108.4 | 99.1 | 127.8 | 133.6 | 110.5 | 102.0 | 105.2 | 91.0 | 167.3 | at most 300 |
| clean_up_min_fc | 24.3 | 17.3 | 26.8 | 20.0 | 19.4 | 19.3 | 22.5 | 16.5 | 32.9 | |
| clean_down_max_fc | 48.6 | 32.0 | 33.2 | 40.8 | 41.4 | 41.7 | 36.4 | 35.1 | 53.8 | |
| phase_gap_ns | 0.256 | 0.124 | 0.097 | 0.278 | 0.204 | 0.152 | 0.135 | 0.256 | 0.105 | |

Every row is met. The dirty packets are smallest with low capacitors (171 fC at ss_cold_low_rc),
still 30% above the largest MDAC load. The clean packets span 16.5 to 53.8 fC over the
crossings, against 44 fC at tt. No row judges them, but the clean ripple grows with the largest
packet, so ff_cold_high_rc is the crossing to watch when the regulation bench is run outside
the locked set. The node excursion row is the 300 mV bound of the regulation and start-up rows,
applied here to the packet bench. Like them, it is taken on the capacitor plates alone.

### switches (load_select, packet_cell connect switches)

| Figure | ss_cold | ff_hot_low_supply | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_cold_high_rc | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| ron_vrefp_ohm | 342.8 | 316.2 | 323.6 | 366.5 | 407.4 | 249.7 | 316.4 | 342.8 | 260.0 | at most 500 |
| ron_vrefn_ohm | 241.9 | 207.9 | 115.6 | 153.5 | 205.0 | 216.2 | 266.7 | 241.9 | 59.6 | at most 500 |
| ron_vrefcm_ohm | 1878 | 806 | 851 | 2744 | 1342 | 743 | 789 | 1878 | 868 | at most 3000 |
| ron_connect_max_ohm | 7783 | 2583 | 1599 | 8768 | 3786 | 2793 | 2865 | 7783 | 1354 | |
| select_gap_ps | 174.7 | 153.6 | 159.6 | 183.6 | 152.0 | 134.4 | 170.9 | 174.6 | 175.8 | |

Every row is met. The VREFcm switch is closest, at 2744 Ohm at sf_cold (slow NMOS at -40 C with
0.9 V at both ends of the transmission gate), 9% under its limit.

### precharge

| Figure | ss_cold | ff_hot_low_supply | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_cold_high_rc | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| null_clear_ok, first run | 1 | 1 | **0** | 1 | 1 | 1 | 1 | 1 | 1 | at least 1 |
| off current after null, first run (nA) | 0.002 | 376 | 840 | 0.002 | 11.8 | 0.02 | 115 | 0.002 | 0.73 | |
| null_clear_ok, hvt switch | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | at least 1 |
| off current after null, hvt switch (nA) | 0.002 | 0.126 | 0.171 | 0.002 | 0.014 | 0.002 | 0.124 | 0.002 | 0.009 | |
| precharge_current_ua, hvt switch | 354.7 | 438.1 | 540.2 | 397.6 | 377.4 | 401.9 | 379.7 | 466.1 | 432.4 | |
| clear_ns, hvt switch | 0.486 | 0.436 | 0.407 | 0.433 | 0.492 | 0.424 | 0.488 | 0.431 | 0.410 | |

The first run missed `null_clears_precharge` at ff_hot. The latch had cleared, but the 20 um
standard-threshold PMOS switch still passed 840 nA with its gate at VDD, more than the 0.1% of
the on current (536 nA) that the bench accepts as off, and 376 nA at ff_hot_low_supply was close
behind. In the buffer this current would flow into the reservoirs all the time: about 21 fC a
cycle at 40 MHz, half a clean packet, which the clean loops would have to take out every cycle.
The switch is now a sky130_fd_pr__pfet_01v8_hvt, 30 um wide to keep its on-resistance under the
standard switch's at ss_cold, and the off current is 0.17 nA or less at every crossing. Its larger
gate slows the clear by about 0.1 ns, which no row judges.

### resolve (comparator_nmos and comparator_pmos, 1 mV of either sign, code 16)

| Figure | ss_cold | ff_hot_low_supply | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_cold_high_rc | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| resolve_nmos_ns | 3.55 | 2.18 | 1.60 | 2.56 | 2.44 | 2.67 | 2.73 | 3.57 | 1.28 | |
| resolve_pmos_ns | 3.46 | **none** | **none** | 2.97 | 2.46 | 2.64 | **none** | 3.39 | 1.29 | |
| resolve_ns | 3.55 | **none** | **none** | 2.97 | 2.46 | 2.67 | **none** | 3.57 | 1.29 | at most 8 |

At ff_hot_low_supply, ff_hot and fs_hot, comparator_pmos made no decision for the 1 mV input
below its reference, so the run gave no figure (the nmos figures above come from the same runs).
The cause is the trip point of comparator_pmos at code 16 without mismatch, listed below with
the trim figures: it lies at -1.42, -3.07 and -1.10 mV at those crossings, beyond the 1 mV that
the bench applies. The three other cases decide within 2.8 ns there.

### trim (comparator_nmos at 1.25 and 0.9 V, comparator_pmos at 0.55 V)

| Figure | ss_cold | ff_hot_low_supply | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_cold_high_rc | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| trim_step_min_mv | 2.828 | 2.856 | 2.836 | 2.772 | 2.848 | 2.881 | 2.886 | 2.844 | 2.729 | at least 2.6 |
| trim_step_max_mv | 2.896 | 2.893 | 2.859 | 2.910 | 2.895 | 2.892 | 2.892 | 2.896 | 2.816 | at most 3.2 |
| trim_range_mv | 43.61 | 42.98 | 42.89 | 42.60 | 43.34 | 43.41 | 43.38 | 43.01 | 40.93 | at least 40 |
| null_shift_error_mv | 0.057 | 0.116 | 0.116 | 0.081 | 0.087 | 0.080 | 0.082 | 0.113 | 0.075 | at most 0.4 |
| trip at code 16, comparator_nmos at 1.25 V (mV) | 0.170 | 0.178 | 0.017 | 0.096 | 0.085 | 0.206 | 0.209 | 0.155 | -0.021 | |
| trip at code 16, comparator_nmos at 0.9 V (mV) | 0.138 | -0.045 | -0.097 | 0.098 | -0.028 | -0.007 | -0.003 | 0.108 | -0.119 | |
| trip at code 16, comparator_pmos at 0.55 V (mV) | 0.177 | -1.420 | -3.066 | 0.235 | -0.397 | -0.169 | -1.101 | -0.005 | -1.079 | |

Every row is met. The range and the smallest step are tightest at ff_cold_high_rc (40.93 and
2.73 mV), against 42.85 and 2.79 mV at the locked ff_cold with low capacitors in the CI run of
6cd2709.

### pairs (input pairs at the start of evaluation, inputs at their references)

| Figure | ss_cold | ff_hot_low_supply | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_cold_high_rc | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| pair_overdrive_nmos_mv | 121.2 | 222.1 | 231.1 | 155.8 | 226.2 | 111.3 | 189.2 | 121.5 | 155.0 | |
| pair_overdrive_pmos_mv | 206.5 | 564.6 | 738.8 | **55.7** | 390.7 | 408.0 | 618.4 | 203.7 | 527.1 | |
| pair_overdrive_min_mv | 121.2 | 222.1 | 231.1 | **55.7** | 226.2 | 111.3 | 189.2 | 121.5 | 155.0 | at least 100 |
| pair_saturation_margin_mv | 1039 | 649 | 660 | 1026 | 865 | 825 | 590 | 1043 | 887 | at least 0 |

The comparator_pmos pair has only 56 mV of overdrive at sf_cold: |Vgs| is 0.75 V against a
threshold of 0.70 V (0.84 and 0.64 V at ss_cold). comparator_nmos at 0.9 V is next, at 111 mV at
fs_cold.

### Comparators after the resize and the coarse-rail DAC

The comparator benches ran again on commit b726428 (comparator_pmos resized, trim DAC on coarse
rails, ref-side dummies behind switches, trim as a held-input search, pairs read at the fourth
evaluation), with `signoff sim benches/crossed_corners.toml resolve pairs trim --corner <all
nine> -j 8`.

| Figure | ss_cold | ff_hot_low_supply | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_cold_high_rc | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| resolve_ns | 3.35 | 2.69 | 1.92 | 3.16 | 3.10 | 2.83 | 2.96 | 3.47 | 1.57 | at most 8 |
| trim_step_min_mv | 2.889 | 2.892 | 2.866 | 2.825 | 2.912 | 2.897 | 2.913 | 2.878 | 2.909 | at least 2.6 |
| trim_step_max_mv | 2.939 | 2.933 | 2.933 | 2.911 | 2.916 | 2.930 | 2.952 | 2.906 | 2.929 | at most 3.2 |
| trim_range_mv | 43.67 | 43.41 | 42.93 | 43.11 | 43.70 | 43.67 | 43.85 | 43.42 | 43.52 | at least 40 |
| null_shift_error_mv | 0.073 | 0.088 | 0.027 | 0.059 | 0.072 | 0.112 | 0.098 | 0.131 | 0.027 | at most 0.4 |
| trip16_worst_mv | 0.063 | 0.135 | 0.123 | 0.062 | 0.102 | 0.087 | 0.187 | 0.088 | 0.062 | at most 0.3 |
| pair_overdrive_min_mv | 112.6 | 221.5 | 235.9 | **89.4** | 183.9 | 120.1 | 194.2 | 112.1 | 346.1 | at least 100 |
| pair_saturation_margin_mv | 988 | 543 | 531 | 975 | 784 | 742 | 480 | 990 | 270 | at least 0 |

Both types now decide for 1 mV of either sign at the hot fast crossings, and the code-16 trip
stays within 0.19 mV at every crossing, against -3.1 mV for the first-cut comparator_pmos at
ff_hot. The comparator_pmos pair has 89.4 mV of overdrive at sf_cold, where the kit's
pfet_01v8_lvt threshold is 0.678 V and the tail limits the current. At ff_cold_high_rc the
resolve bench first found no decision for any of the four cases: ngspice reported that dynamic
gmin stepping failed and took the operating point from true gmin stepping, and every output
then stayed where it was parked. The resolve decks now set `gminsteps=0`, as the trim and supply
decks do, and the crossing resolves in 1.57 ns. At ss_cold and ss_hot Newton converges directly,
so those runs are unchanged (3.35 and 3.58 ns, and 3.33 and 3.43 ns for comparator_pmos alone).

### Comparators with the static-rail DAC

The comparator benches ran once more on the static-rail comparators (cells of commit e6f9574,
119 and 117 transistors), with `signoff sim benches/crossed_corners.toml resolve pairs trim
--corner <all nine> -j 6` on commit 05326c7.

| Figure | ss_cold | ff_hot_low_supply | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_cold_high_rc | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| resolve_ns | 4.20 | 3.30 | 2.32 | none, 3.95 with finer source steps | 3.85 | 3.50 | 3.66 | 4.18 | 1.94 | at most 8 |
| trim_step_min_mv | 2.850 | 2.809 | 2.807 | 2.793 | 2.833 | 2.849 | 2.854 | 2.803 | 2.786 | at least 2.6 |
| trim_step_max_mv | 2.878 | 2.866 | 2.819 | 2.892 | 2.867 | 2.880 | 2.864 | 2.876 | 2.836 | at most 3.2 |
| trim_range_mv | 43.18 | 42.19 | 42.23 | 42.68 | 42.74 | 42.76 | 42.82 | 42.13 | 42.58 | at least 40 |
| null_shift_error_mv | 0.203 | 0.197 | 0.085 | 0.053 | 0.112 | 0.154 | 0.146 | 0.268 | 0.021 | at most 0.4 |
| trip16_worst_mv | 0.039 | 0.081 | 0.109 | 0.013 | 0.058 | 0.037 | 0.038 | 0.062 | 0.029 | at most 0.3 |
| pair_overdrive_min_mv | 112.4 | 223.1 | 237.7 | **89.4** | 184.3 | 120.7 | 195.3 | 111.9 | 157.9 | at least 100 |
| pair_saturation_margin_mv | 988 | 542 | 531 | 976 | 784 | 742 | 480 | 990 | 791 | at least 0 |

Every trim row holds at every crossing, with the largest null-shift error 0.27 mV at
ss_cold_low_rc. The comparator_pmos pair keeps its 89.4 mV at sf_cold. The resolve bench first
found no decision for any of its four cases at sf_cold: ngspice logged that source stepping
failed, the operating point came from its transient fallback, and every output stayed where it
was parked. With spice3 gmin stepping, or with source stepping in 200 steps, the same deck
found an operating point and resolved in 3.95 ns, so the comparators work there and the fault
was the operating point. The resolve decks now set `srcsteps=200` beside `gminsteps=0`; at
ss_cold and ss_hot Newton converges directly and the figures are unchanged to the last printed
digit (4.2040 and 4.2975 ns, `signoff sim` on the commit of this change), and ff_cold_high_rc
still resolves in 1.94 ns.

## Misses

| Row | Crossing | Figure | Limit | Block |
|---|---|---|---|---|
| comparator_resolve | ff_hot_low_supply, ff_hot, fs_hot | no decision for -1 mV in the first-cut comparator_pmos; 2.69, 1.92 and 2.96 ns on b726428 | at most 8 ns | comparator_pmos, fixed |
| comparator_resolve | ff_cold_high_rc | no decision for either type on b726428, 1.57 ns with `gminsteps=0` | at most 8 ns | resolve bench, fixed |
| pair_overdrive | sf_cold | 55.7 mV for the first cut, 89.4 mV on b726428 and on the static-rail cells (comparator_pmos) | at least 100 mV | comparator_pmos |
| comparator_resolve | sf_cold | no decision for either type on the static-rail cells, 3.95 ns with `srcsteps=200` | at most 8 ns | resolve bench, fixed |
| null_clears_precharge | ff_hot | 0 before the fix, 1 after | at least 1 | precharge, fixed |

**comparator_pmos trip at code 16.** Without mismatch, the trip point of comparator_pmos moves
from +0.2 mV at the cold corners to -3.1 mV at ff_hot, and it follows the overdrive of its lvt
input pair across the crossings: 56 to 206 mV gives +0.2 to 0 mV, 390 to 410 mV gives -0.2 to
-0.4 mV, and 530 to 740 mV gives -1.1 to -3.1 mV. With that much overdrive the pair has little
gain when the latch decides, so any imbalance after the pair refers to the input as several
millivolts. Most of the imbalance is the ready gate. In comparator_pmos it hangs on the latch
outputs themselves, with out_s on the upper and out_r on the lower device of the series NMOS
pair, so the two outputs see different loads while they regenerate. comparator_nmos takes ready
from the buffered outputs and has no such offset. We checked this at ff_hot with copies of the
cell in a scratch deck (the resolve bench's sources and start-up file, inputs stepped at -4, -3,
-2, -1, -0.5, +0.5 and +1 mV, code 16 after a parked first cycle):

| comparator_pmos copy at ff_hot | Trip at code 16 |
|---|---|
| as drawn | between -3 and -2 mV |
| ready gate's series pair in the opposite order | above +1 mV |
| ready gate as two half-width stacks in opposite order | between -1 and -0.5 mV |
| ready from the buffered outputs (NOR and inverter) | between -1 and -0.5 mV |

Swapping the stack moves the trip from one side to the other, and either symmetric ready gate
brings it within 1 mV, so the -1 mV case decides at ff_hot. Holding kick_down low (a diagnostic
copy, which breaks codes above 16) moved nothing at this resolution. In the buffer the null trims
the offset away, but the resolve bench applies 1 mV at code 16 and finds no decision. The fix is
in comparator_pmos, which another branch is resizing, so it is not made here.

**comparator_pmos overdrive at sf_cold.** The pair's gates sit at 0.55 V and its common source
follows the tail, so the overdrive is the common-source voltage less 0.55 V and the lvt
threshold. The kit's sf parameters (parameters_fet_sf.spice) move the pfet_01v8_lvt threshold by
149 mV, against 37 mV for the standard pfet, so the pair's threshold is 0.70 V at sf_cold (0.64
V at ss_cold). The sense drain is also released sooner, so the bench's sampling moment (a tenth
of the swing on the sense drain) comes 255 ps after eval instead of 399 ps, while the common
source has reached 1.31 V (1.40 V at ss_cold). That leaves 56 mV. The decision still comes in
2.97 ns at that crossing and the trim step is 2.91 mV (at most 3.2). The fix belongs to the
comparator sizing and is not made here.
