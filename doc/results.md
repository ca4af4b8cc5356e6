<!-- written by doc/make_table.py from the signoff run of the CI run of e6f9574; do not edit -->
# Sign-off results

These figures come from `signoff run signoff/okerep.toml` (the CI run of e6f9574), whose verdict was FAIL. Every figure is from the schematic with estimated wire loads, since no block is drawn yet. The two rows on packet-cell nodes below ground or above VDD are taken on the capacitor plates alone, the only packet-cell nodes that the regulation and start-up benches save.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst error of VREFP clean, VREFN clean and VREFcm at the end of fine settling, 96 cycles of live MDAC load (2 mV mean plus three times the ripple) | at most 3 | 0.60279 | mV | tt | 0.60279 | 0.60279 | met on the schematic |
| Worst error of VREFP clean, VREFN clean and VREFcm at the end of fine settling, 96 cycles of live MDAC load, every corner | at most 3 | 0.60279 | mV | tt | 0.36715 | 0.60279 | met on the schematic |
| Clean differential ripple (VREFP clean minus VREFN clean) at the end of fine settling, rms about its mean over 96 cycles at 40 MS/s after 16 warm-up cycles, noiseless transient, VREFP clean slice extracted | at most 300 | 179.31 | uV | ff_cold | 158.34 | 179.31 | met on the schematic |
| Largest mean error of VREFP clean, VREFN clean and VREFcm over the 96 cycles, without mismatch, on transistors | at most 2 | 0.092573 | mV | ss_hot | 0.04581 | 0.092573 | met on the schematic |
| Largest residual offset of the five comparators after the start-up null, every fixed-seed mismatch sample | at most 2 |  | mV |  |  |  | not measured |
| Largest comparator offset before the null, printed; the threshold DAC corrects up to 40 mV | at most 40 |  | mV |  |  |  | not measured (stretch) |
| Largest error of the sub-DAC output driven by VREFP dirty or VREFN dirty at the switch to clean, on transistors | at most 40 | 6.0724 | mV | ss_cold | 3.4287 | 6.0724 | met on the schematic |
| Furthest excursion of any packet-cell node below ground or above VDD during regulation | at most 300 | 249.26 | mV | ff_cold | 125.82 | 249.26 | met on the schematic |
| Furthest excursion of any packet-cell node below ground or above VDD from 0 V through start-up into regulation | at most 300 | 238.14 | mV | ff_cold | 125.66 | 238.14 | met on the schematic |
| Latest time, after the null ends, at which a reservoir first crosses its target, start-up from 0 V on transistors | at most 3 | 1.5959 | us | ss_hot | 0.64288 | 1.5959 | met on the schematic |
| Largest overshoot of any reservoir past its target during start-up from 0 V on transistors | at most 150 | 24.344 | mV | ff_cold | 10.398 | 24.344 | met on the schematic |
| Largest distance of the five replicas from their final values 40 us after the null ends, start-up from 0 V on the model; each value is a 32-cycle mean, because the dirty replicas carry a sawtooth of several mV | at most 3 | 1.2183 | mV | ff_cold | 0.06305 | 1.2183 | met on the schematic |
| Clock edge to a full-swing decision for a 1 mV input of either sign, every comparator type, drawn comparator on its extracted layout | at most 8 | 4.2975 | ns | ss_hot | 4.204 | 4.2975 | met on the schematic |
| Mean supply power of the buffer at 40 MS/s under live MDAC load, from a transient | at most 600 | 386.06 | uW | tt | 386.06 | 386.06 | met on the schematic |
| Difference between the model's clean rms ripple, noise off, and the transistor value on the same stimulus | at most 25 | 10.224 | % | tt | 10.224 | 10.224 | met on the schematic |
| Failed checks of the self-checking offset-null bench around the model | at most 0 | 0 | count | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| Routing and antenna violations of the offset-null logic after the stock OpenROAD flow | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup and hold slack at the slow corner with a 5% derate | at least 0 | 0.6691 | ns | tt | 0.6691 | 0.6691 | met |
| Worst setup and hold slack at the fast corner with a 5% derate | at least 0 | 0.1909 | ns | tt | 0.1909 | 0.1909 | met |
| Power at 40 MS/s over power at 4 MS/s, on transistors | at least 8 | 9.7188 |  | tt | 9.7188 | 9.7188 | met on the schematic (stretch) |
| Clean differential ripple over 10^5 cycles on the model with comparator noise estimated from .noise | at most 500 | 277.74 | uV | ss_hot | 242.82 | 277.74 | met on the schematic (stretch) |
| Smallest trim DAC step of comparator_nmos at 1.25 V and 0.9 V and comparator_pmos at 0.55 V, no mismatch | at least 2.6 | 2.793 | mV | ff_cold | 2.793 | 2.8503 | met on the schematic |
| Largest trim DAC step over the same three cases, which bounds the residual after null at 1.6 mV | at most 3.2 | 2.8781 | mV | ss_cold | 2.8364 | 2.8781 | met on the schematic |
| Smallest reach of the trim DAC from code 16 to either end, over the same three cases | at least 40 | 42.261 | mV | ff_cold | 42.261 | 43.182 | met on the schematic |
| Largest difference between the threshold shift that null makes and half a trim step | at most 0.4 | 0.20348 | mV | ss_cold | 0.081468 | 0.20348 | met on the schematic |
| Largest trip at code 16 without mismatch, comparator_nmos at 1.25 V and 0.9 V and comparator_pmos at 0.55 V; the null keeps its code while the supply drifts | at most 0.3 | 0.057965 | mV | ff_cold | 0.038565 | 0.057965 | met on the schematic |
| Largest move of the code-16 trip between VDD = 1.62 V and 1.98 V, comparator_nmos at 1.25 V and 0.9 V and comparator_pmos at 0.55 V, references and DAC rails at their nominal levels | at most 0.3 | 0.048564 | mV | tt | 0.048564 | 0.048564 | met on the schematic |
| Rounds in which above moved after ready had risen, from 0.2 ns after ready to the next rising edge, both comparator types at code 16 bisected to within 1 uV of their trip | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Decisions below after the first above, comparator_nmos alone at code 16 on a 5.2 mV-a-cycle ramp from -60 to +60 mV | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Decisions below after the first above, comparator_pmos alone at code 16 on the same ramp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Offset variance of comparator_nmos before the null, held to (8 mV)^2: the mean square about the nominal trip of the raw offsets of the three comparator_nmos of each null sample, averaged over the samples (48 draws), an unbiased estimate | at most 64 |  | mV2 |  |  |  | not measured |
| Offset variance of comparator_pmos before the null, held to (8 mV)^2: the mean square about the nominal trip of the raw offsets of the two comparator_pmos of each null sample, averaged over the samples (32 draws), an unbiased estimate | at most 64 | 55.434 | mV2 | tt, mean of 16 samples | 53.129 | 55.434 | met on the schematic |
| Pairs of residual-search decisions of one comparator that contradict each other (below at an input more than 20 uV above one decided above), summed over the three comparator_nmos of a null sample | at most 0 | 1 |  | ss_cold sample 16 | 0 | 1 | missed on the schematic |
| Pairs of residual-search decisions of one comparator that contradict each other, summed over the two comparator_pmos of a null sample | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Smallest overdrive of either comparator's input pair at the start of evaluation, inputs at their references | at least 100 | 112.42 | mV | ss_cold | 112.42 | 195.46 | met on the schematic |
| Smallest drain-source margin over saturation of either input pair at the start of evaluation | at least 0 | 728.15 | mV | ss_hot | 728.15 | 987.84 | met on the schematic |
| On-resistance of the load_select VREFP switches at 1.25 V | at most 500 | 396.81 | Ohm | ss_hot | 260.02 | 396.81 | met on the schematic |
| On-resistance of the load_select VREFN switches at 0.55 V | at most 500 | 277.16 | Ohm | ss_hot | 59.632 | 277.16 | met on the schematic |
| On-resistance of the load_select VREFcm switch at 0.9 V | at most 3000 | 1878.3 | Ohm | ss_cold | 868.28 | 1878.3 | met on the schematic |
| Charge of one packet_source packet into 1.25 V, which must exceed the largest MDAC load of 131 fC a cycle | at least 131 | 224.13 | fC | ss_hot | 224.13 | 233.19 | met on the schematic |
| Charge of one packet_sink packet out of 0.55 V, which must exceed the largest MDAC load of 131 fC a cycle | at least 131 | 216.24 | fC | ff_cold | 216.24 | 246.66 | met on the schematic |
| A precharge latch that powers up set is cleared by null with no clock running | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Time any precharge switch conducts after the null in the regulation bench, reservoirs at target | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| ready, as a share of VDD, at the moment the rates bench slows the clock to 4 MS/s | at least 0.9 | 1 |  | tt | 1 | 1 | met on the schematic |
| Largest average current the five comparators draw from vrefp_in, vrefn_in or vrefcm_in at trim codes 0, 16 and 31, 40 MS/s | at most 1 | 0.023318 | uA | tt | 0.016599 | 0.023318 | met on the schematic |
| Largest difference between the kicks on the sense and ref pins of either comparator type at its reference, as seen at the next sampling instant, worst over trim codes 8, 12, 16, 20 and 24 | at most 0.2 | 0.08675 | mV | tt | 0.0705 | 0.08675 | met on the schematic |
| Time from the end of the null to ready, start-up from 0 V on the model; the start-up time that the datasheet promises | at most 6 | 3.9 | us | ff_cold | 1.85 | 3.9 | met on the schematic |
| Clean differential ripple of the model, noise off, on the regulation bench's stimulus and cycles, printed beside the transistor value | at most 300 | 151.11 | uV | tt | 151.11 | 151.11 | met on the schematic (stretch) |

