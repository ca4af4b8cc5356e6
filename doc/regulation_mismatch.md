# Regulation with mismatch

The regulation bench normally runs nominal comparators at code 16. Here every device carries
its mismatch, and each sample nulls its own five comparators through the controller before the
load starts, exactly as in the regulation bench, so the loops regulate at the codes and residual
offsets that the null leaves. `make regulation-mismatch` runs four fixed-seed samples at ss_cold
(benches/regulation_mismatch.toml) at reltol=1e-4 throughout, the setting that converges a
mismatched comparator's decisions. The figures below come from `signoff sim
benches/regulation_mismatch.toml regulation --corner ss_cold --samples 4 -j 4` on the cells of
commit e6f9574 (static-rail comparators). Each run took 74 to 79 minutes of one thread on a
shared machine.

| Sample | Codes (vrefp_dirty, vrefp_clean, vrefn_dirty, vrefn_clean, vrefcm) | VREFP clean mean error (mV) | VREFN clean mean error (mV) | VREFcm mean error (mV) | Clean ripple (uV) | Dirty error (mV) | Clean error (mV) |
|---|---|---|---|---|---|---|---|
| 1 | 18, 13, 18, 19, 17 | +1.02 | +0.33 | -0.29 | 209 | 9.2 | 1.35 |
| 2 | 16, 13, 16, 16, 16 | -1.15 | -1.38 | -0.55 | 166 | 7.4 | 1.55 |
| 3 | 15, 16, 17, 16, 16 | +0.45 | +0.55 | +0.72 | 146 | 6.4 | 1.05 |
| 4 | 15, 17, 18, 15, 17 | +1.09 | -0.63 | +1.29 | 147 | 9.0 | 1.65 |

Every sample meets the specification's rows: the largest clean mean error is 1.38 mV against
2 mV, the ripple 209 uV against 300 uV and the dirty error 9.2 mV against 40 mV. Precharge
never conducted after the null, and no packet-cell capacitor plate went more than 131 mV beyond
the rails. The buffer drew 280 to 293 uW.

A clean replica settles where its comparator trips, so its mean error is its comparator's
residual offset after the null, which the null holds within half a step (1.4 mV), plus the loop's
own dither. That is what the table shows: the largest errors (1.38 mV on VREFN clean in sample 2,
1.29 mV on VREFcm in sample 4) are of the size of a residual, and none goes beyond it. The dirty
errors are larger than without mismatch (3.4 to 6.1 mV in the CI run of e6f9574), because a
dirty comparator's residual adds to the sawtooth. With every code within three steps of 16,
the move of the trim step with the dirty references (`dirty-rail-trim` in signoff/pending) is
below 0.03 mV here.

The two samples of the earlier review, which put VREFP clean 3.1 mV and 1.0 mV below target,
ran the old coarse-rail comparators at reltol=1e-3, where a mismatched comparator_nmos can
decide 1 to 6.5 mV off its converged trip, so its null can end a code away and its loop can
regulate to a wrong threshold. Runs of the old cells at reltol=1e-4 were started and stopped unfinished when the comparators
changed, so which of the two causes gave the 3.1 mV is not settled.
