<!-- written by doc/make_cpu_table.py from the signoff run of the CI run of e6f9574; do not edit -->
# Run time of each bench

Minutes of each run of `signoff run signoff/okerep.toml` in the CI run of e6f9574, from the times at which signoff wrote the first and the last file of its run folder. Each ngspice run has one thread, so the minutes of a run are its CPU minutes while no more runs than cores share the machine.

| Bench | Runs | Minutes a run, least | Minutes a run, most | Minutes in all |
|---|---|---|---|---|
| agreement | 1 | 29.2 | 29.2 | 29.2 |
| flow | 1 | 3.7 | 3.7 | 3.7 |
| kickback | 4 | 3.8 | 4.9 | 16.8 |
| logic | 1 | 0.0 | 0.0 | 0.0 |
| model | 4 | 1.8 | 1.9 | 7.3 |
| null | 48 | 2.0 | 3.4 | 134.8 |
| packet | 4 | 0.2 | 0.3 | 0.9 |
| pairs | 4 | 0.3 | 0.3 | 1.2 |
| precharge | 4 | 0.0 | 0.0 | 0.1 |
| ramp | 4 | 0.3 | 0.4 | 1.4 |
| rates | 1 | 13.5 | 13.5 | 13.5 |
| refcurrent | 4 | 0.9 | 1.1 | 4.3 |
| regulation | 4 | 19.2 | 25.0 | 90.0 |
| resolve | 2 | 0.6 | 0.6 | 1.2 |
| startup | 4 | 15.1 | 19.3 | 71.0 |
| supply | 1 | 1.8 | 1.8 | 1.8 |
| switches | 4 | 0.1 | 0.1 | 0.4 |
| tie | 4 | 1.3 | 1.7 | 5.7 |
| trim | 4 | 2.8 | 3.5 | 12.7 |
| all | 103 | | | 395.9 |
