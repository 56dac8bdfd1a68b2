# Ratio yield over 10000 model draws

Written by `model/records.py` (`make records`) on 2026-12-25, from these runs:

    signoff sim signoff/trobi.toml model --corner tt -j 4 --at transient=0 --at temp=27 --at vdd=1.8
    signoff sim signoff/trobi.toml model --corner ss_cold -j 4 --at transient=0 --at temp=-40 --at vdd=1.62
    signoff sim signoff/trobi.toml model --corner ff_hot -j 4 --at transient=0 --at temp=125 --at vdd=1.98
    signoff sim signoff/trobi.toml model --corner ss_cold_rlow -j 4 --at transient=0 --at temp=-40 --at vdd=1.62
    signoff sim signoff/trobi.toml model --corner ff_hot_rhigh -j 4 --at transient=0 --at temp=125 --at vdd=1.98

Each mirror half is drawn from its sigma, (gm/Id) * Avt / sqrt(W*L*n), at the
corner's operating point (numpy default_rng, seed 1); a draw passes when
every one of the 15 output pairs is within +/-1 % of its ratio. The
draws hold threshold mismatch only, not the cascodes' share.

| corner | worst pair | draw sigma (%) | model sigma (%) | pass | fail | yield (%) |
|---|---|---|---|---|---|---|
| tt | snk2_src1 | 0.398 | 0.394 | 9441 | 559 | 94.41 |
| ss_cold | snk2_src1 | 0.490 | 0.485 | 8225 | 1775 | 82.25 |
| ff_hot | snk2_src1 | 0.326 | 0.323 | 9870 | 130 | 98.70 |
| ss_cold_rlow | snk2_src1 | 0.430 | 0.426 | 9113 | 887 | 91.13 |
| ff_hot_rhigh | snk2_src1 | 0.373 | 0.369 | 9645 | 355 | 96.45 |

## Failures

None.
