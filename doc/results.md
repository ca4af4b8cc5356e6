<!-- written by doc/make_table.py from the signoff run of the CI run of 68dec27; do not edit -->
# Sign-off results

These figures come from `signoff run signoff/okerep.toml` (CI run of 68dec27), whose verdict was FAIL. Every figure is from the schematic with estimated wire loads, since no block is drawn yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst error of VREFP clean, VREFN clean and VREFcm at the end of fine settling, 96 cycles of live MDAC load (2 mV mean plus three times the ripple) | at most 3 | 0.62513 | mV | tt | 0.62513 | 0.62513 | met on the schematic |
| Worst error of VREFP clean, VREFN clean and VREFcm at the end of fine settling, 96 cycles of live MDAC load, every corner | at most 3 | 0.64781 | mV | ff_cold | 0.39315 | 0.64781 | met on the schematic |
| Clean differential ripple (VREFP clean minus VREFN clean) at the end of fine settling, rms about its mean over 96 cycles at 40 MS/s after 16 warm-up cycles, noiseless transient, VREFP clean slice extracted | at most 300 | 168.44 | uV | ff_cold | 139.41 | 168.44 | met on the schematic |
| Largest mean error of VREFP clean, VREFN clean and VREFcm over the 96 cycles, without mismatch, on transistors | at most 2 | 0.13738 | mV | ff_cold | 0.041853 | 0.13738 | met on the schematic |
| Largest residual offset of the five comparators after the start-up null, every fixed-seed mismatch sample | at most 2 |  | mV |  |  |  | not measured |
| Largest comparator offset before the null, printed; the threshold DAC corrects up to 40 mV | at most 40 |  | mV |  |  |  | not measured (stretch) |
| Largest error of the sub-DAC output driven by VREFP dirty or VREFN dirty at the switch to clean, on transistors | at most 40 | 5.2203 | mV | ss_cold | 3.579 | 5.2203 | met on the schematic |
| Furthest excursion of any packet-cell node below ground or above VDD during regulation | at most 300 | 248.01 | mV | ff_cold | 123.87 | 248.01 | met on the schematic |
| Furthest excursion of any packet-cell node below ground or above VDD from 0 V through start-up into regulation | at most 300 | 244.68 | mV | ff_cold | 126.59 | 244.68 | met on the schematic |
| Latest time, after the null ends, at which a reservoir first crosses its target, start-up from 0 V on transistors | at most 3 | 1.5958 | us | ss_hot | 0.64304 | 1.5958 | met on the schematic |
| Largest overshoot of any reservoir past its target during start-up from 0 V on transistors | at most 150 | 29.785 | mV | ff_cold | 11.734 | 29.785 | met on the schematic |
| Largest distance of the five replicas from their final values 40 us after the null ends, start-up from 0 V on the model; each value is a 32-cycle mean, because the dirty replicas carry a sawtooth of several mV | at most 3 |  | mV |  |  |  | not measured |
| Clock edge to a full-swing decision for a 1 mV input of either sign, every comparator type, drawn comparator on its extracted layout | at most 8 | 4.4036 | ns | ss_hot | 4.2715 | 4.4036 | met on the schematic |
| Mean supply power of the buffer at 40 MS/s under live MDAC load, from a transient | at most 600 | 442.33 | uW | tt | 442.33 | 442.33 | met on the schematic |
| Difference between the model's clean rms ripple, noise off, and the transistor value on the same stimulus | at most 25 |  | % |  |  |  | not measured |
| Failed checks of the self-checking offset-null bench around the model | at most 0 |  | count |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  | count |  |  |  | not measured |
| Routing and antenna violations of the offset-null logic after the stock OpenROAD flow | at most 0 |  | count |  |  |  | not measured |
| Worst setup and hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup and hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Power at 40 MS/s over power at 4 MS/s, on transistors | at least 8 | 9.555 |  | tt | 9.555 | 9.555 | met on the schematic (stretch) |
| Clean differential ripple over 10^5 cycles on the model with comparator noise estimated from .noise | at most 500 |  | uV |  |  |  | not measured (stretch) |
| Smallest trim DAC step of comparator_nmos at 1.25 V and 0.9 V and comparator_pmos at 0.55 V, no mismatch | at least 2.6 | 2.8299 | mV | ff_cold | 2.8299 | 2.8831 | met on the schematic |
| Largest trim DAC step over the same three cases, which bounds the residual after null at 1.6 mV | at most 3.2 | 2.9171 | mV | ss_cold | 2.8979 | 2.9171 | met on the schematic |
| Smallest reach of the trim DAC from code 16 to either end, over the same three cases | at least 40 | 42.249 | mV | ff_cold | 42.249 | 43.572 | met on the schematic |
| Largest difference between the threshold shift that null makes and half a trim step | at most 0.4 | 0.076702 | mV | ss_cold | 0.01772 | 0.076702 | met on the schematic |
| Largest trip at code 16 without mismatch, comparator_nmos at 1.25 V and 0.9 V and comparator_pmos at 0.55 V; the null keeps its code while the supply drifts | at most 0.3 | 0.067352 | mV | ff_cold | 0.037683 | 0.067352 | met on the schematic |
| Largest move of the code-16 trip between VDD = 1.62 V and 1.98 V, comparator_nmos at 1.25 V and 0.9 V and comparator_pmos at 0.55 V, references and DAC rails at their nominal levels | at most 0.3 | 0.048328 | mV | tt | 0.048328 | 0.048328 | met on the schematic |
| Rounds in which above moved after ready had risen, from 0.2 ns after ready to the next rising edge, both comparator types at code 16 bisected to within 1 uV of their trip | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Decisions below after the first above, comparator_nmos alone at code 16 on a 5.2 mV-a-cycle ramp from -60 to +60 mV | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Decisions below after the first above, comparator_pmos alone at code 16 on the same ramp | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Standard deviation of the code-16 trip of comparator_nmos, taken over eight copies in each sample and averaged over the samples (32 copies) | at most 8 | 5.0328 | mV | ss_cold, mean of 4 samples | 4.1406 | 5.0328 | met on the schematic |
| Standard deviation of the code-16 trip of comparator_pmos, taken over eight copies in each sample and averaged over the samples (32 copies) | at most 8 | 7.6684 | mV | ss_cold, mean of 4 samples | 7.6419 | 7.6684 | met on the schematic |
| Decisions that contradict another decision of the same copy (below at a pin difference more than 5 uV above one decided above, or the reverse), summed over the eight comparator_nmos copies of a mismatch sample in the offset search | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Decisions that contradict another decision of the same copy (below at a pin difference more than 5 uV above one decided above, or the reverse), summed over the eight comparator_pmos copies of a mismatch sample in the offset search | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Smallest overdrive of either comparator's input pair at the start of evaluation, inputs at their references | at least 100 | 112.52 | mV | ss_cold | 112.52 | 344.2 | met on the schematic |
| Smallest drain-source margin over saturation of either input pair at the start of evaluation | at least 0 | 275.15 | mV | ff_cold | 275.15 | 987.93 | met on the schematic |
| On-resistance of the load_select VREFP switches at 1.25 V | at most 500 | 396.81 | Ohm | ss_hot | 260.02 | 396.81 | met on the schematic |
| On-resistance of the load_select VREFN switches at 0.55 V | at most 500 | 277.16 | Ohm | ss_hot | 59.632 | 277.16 | met on the schematic |
| On-resistance of the load_select VREFcm switch at 0.9 V | at most 3000 | 1878.3 | Ohm | ss_cold | 868.28 | 1878.3 | met on the schematic |
| Charge of one packet_source packet into 1.25 V, which must exceed the largest MDAC load of 131 fC a cycle | at least 131 | 224.13 | fC | ss_hot | 224.13 | 233.19 | met on the schematic |
| Charge of one packet_sink packet out of 0.55 V, which must exceed the largest MDAC load of 131 fC a cycle | at least 131 | 216.24 | fC | ff_cold | 216.24 | 246.66 | met on the schematic |
| A precharge latch that powers up set is cleared by null with no clock running | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Time any precharge switch conducts after the null in the regulation bench, reservoirs at target | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| ready, as a share of VDD, at the moment the rates bench slows the clock to 4 MS/s | at least 0.9 | 1 |  | tt | 1 | 1 | met on the schematic |
| Largest average current the five comparators draw from vrefp_in, vrefn_in or vrefcm_in at trim codes 0, 16 and 31, 40 MS/s | at most 1 | 0.51483 | uA | ff_cold | 0.26314 | 0.51483 | met on the schematic |
| Largest difference between the kicks on the sense and ref pins of either comparator type at its reference, as seen at the next sampling instant | at most 0.2 |  | mV |  |  |  | not measured |

