# Output current from -40 to 125 C, model

Written by `model/records.py` (`make records`) on 2026-12-25, from these runs:

    signoff sim signoff/trobi.toml model --corner tt -j 4 --at transient=0 --at temp=-40,27,125,-5,85 --at vdd=1.62,1.8,1.98
    signoff sim signoff/trobi.toml model --corner ss_cold -j 4 --at transient=0 --at temp=-40,27,125,-5,85 --at vdd=1.62,1.8,1.98
    signoff sim signoff/trobi.toml model --corner ff_hot -j 4 --at transient=0 --at temp=-40,27,125,-5,85 --at vdd=1.62,1.8,1.98
    signoff sim signoff/trobi.toml model --corner ss_cold_rlow -j 4 --at transient=0 --at temp=-40,27,125,-5,85 --at vdd=1.62,1.8,1.98
    signoff sim signoff/trobi.toml model --corner ff_hot_rhigh -j 4 --at transient=0 --at temp=-40,27,125,-5,85 --at vdd=1.62,1.8,1.98

The model's output current at each process corner and supply, in 5 C steps, from
the parabola through block runs at -40, 27 and 125 C (VGS1, R1 and the bank's gain
each). At -5 and 85 C the model is checked against the whole circuit's operating
point, which the fit never used. Every value is in iout_temperature.csv.

| corner | process | VDD (V) | least (uA) | at (C) | most (uA) | at (C) |
|---|---|---|---|---|---|---|
| tt | tt, typical R and C | 1.62 | 8.539 | 125 | 10.871 | -40 |
| tt | tt, typical R and C | 1.8 | 8.543 | 125 | 10.879 | -40 |
| tt | tt, typical R and C | 1.98 | 8.547 | 125 | 10.885 | -40 |
| ss_cold | ss, R and C high | 1.62 | 7.777 | 125 | 9.890 | -40 |
| ss_cold | ss, R and C high | 1.8 | 7.780 | 125 | 9.896 | -40 |
| ss_cold | ss, R and C high | 1.98 | 7.784 | 125 | 9.901 | -40 |
| ff_hot | ff, R and C low | 1.62 | 9.726 | 125 | 12.349 | -40 |
| ff_hot | ff, R and C low | 1.8 | 9.734 | 125 | 12.362 | -40 |
| ff_hot | ff, R and C low | 1.98 | 9.744 | 125 | 12.369 | -40 |
| ss_cold_rlow | ss, R and C low | 1.62 | 10.947 | 125 | 13.639 | -40 |
| ss_cold_rlow | ss, R and C low | 1.8 | 10.952 | 125 | 13.646 | -40 |
| ss_cold_rlow | ss, R and C low | 1.98 | 10.956 | 125 | 13.652 | -40 |
| ff_hot_rhigh | ff, R and C high | 1.62 | 6.892 | 125 | 8.945 | -40 |
| ff_hot_rhigh | ff, R and C high | 1.8 | 6.898 | 125 | 8.954 | -40 |
| ff_hot_rhigh | ff, R and C high | 1.98 | 6.906 | 125 | 8.960 | -40 |

Agreement with the whole circuit (worst output, % of the model's figure):

| corner | VDD (V) | temperature (C) | run | error (%) |
|---|---|---|---|---|
| ff_hot | 1.62 | -40 | fit | 0.020 |
| ff_hot | 1.62 | -5 | check | 0.017 |
| ff_hot | 1.62 | 27 | fit | 0.020 |
| ff_hot | 1.62 | 85 | check | 0.047 |
| ff_hot | 1.62 | 125 | fit | 0.021 |
| ff_hot | 1.8 | -40 | fit | 0.020 |
| ff_hot | 1.8 | -5 | check | 0.013 |
| ff_hot | 1.8 | 27 | fit | 0.020 |
| ff_hot | 1.8 | 85 | check | 0.070 |
| ff_hot | 1.8 | 125 | fit | 0.018 |
| ff_hot | 1.98 | -40 | fit | 0.019 |
| ff_hot | 1.98 | -5 | check | 0.006 |
| ff_hot | 1.98 | 27 | fit | 0.020 |
| ff_hot | 1.98 | 85 | check | 0.111 |
| ff_hot | 1.98 | 125 | fit | 0.020 |
| ff_hot_rhigh | 1.62 | -40 | fit | 0.027 |
| ff_hot_rhigh | 1.62 | -5 | check | 0.030 |
| ff_hot_rhigh | 1.62 | 27 | fit | 0.027 |
| ff_hot_rhigh | 1.62 | 85 | check | 0.045 |
| ff_hot_rhigh | 1.62 | 125 | fit | 0.027 |
| ff_hot_rhigh | 1.8 | -40 | fit | 0.026 |
| ff_hot_rhigh | 1.8 | -5 | check | 0.025 |
| ff_hot_rhigh | 1.8 | 27 | fit | 0.026 |
| ff_hot_rhigh | 1.8 | 85 | check | 0.076 |
| ff_hot_rhigh | 1.8 | 125 | fit | 0.027 |
| ff_hot_rhigh | 1.98 | -40 | fit | 0.026 |
| ff_hot_rhigh | 1.98 | -5 | check | 0.025 |
| ff_hot_rhigh | 1.98 | 27 | fit | 0.038 |
| ff_hot_rhigh | 1.98 | 85 | check | 0.132 |
| ff_hot_rhigh | 1.98 | 125 | fit | 0.015 |
| ss_cold | 1.62 | -40 | fit | 0.027 |
| ss_cold | 1.62 | -5 | check | 0.039 |
| ss_cold | 1.62 | 27 | fit | 0.029 |
| ss_cold | 1.62 | 85 | check | 0.009 |
| ss_cold | 1.62 | 125 | fit | 0.028 |
| ss_cold | 1.8 | -40 | fit | 0.027 |
| ss_cold | 1.8 | -5 | check | 0.037 |
| ss_cold | 1.8 | 27 | fit | 0.028 |
| ss_cold | 1.8 | 85 | check | 0.009 |
| ss_cold | 1.8 | 125 | fit | 0.028 |
| ss_cold | 1.98 | -40 | fit | 0.027 |
| ss_cold | 1.98 | -5 | check | 0.036 |
| ss_cold | 1.98 | 27 | fit | 0.027 |
| ss_cold | 1.98 | 85 | check | 0.004 |
| ss_cold | 1.98 | 125 | fit | 0.038 |
| ss_cold_rlow | 1.62 | -40 | fit | 0.021 |
| ss_cold_rlow | 1.62 | -5 | check | 0.023 |
| ss_cold_rlow | 1.62 | 27 | fit | 0.021 |
| ss_cold_rlow | 1.62 | 85 | check | 0.008 |
| ss_cold_rlow | 1.62 | 125 | fit | 0.022 |
| ss_cold_rlow | 1.8 | -40 | fit | 0.021 |
| ss_cold_rlow | 1.8 | -5 | check | 0.023 |
| ss_cold_rlow | 1.8 | 27 | fit | 0.022 |
| ss_cold_rlow | 1.8 | 85 | check | 0.010 |
| ss_cold_rlow | 1.8 | 125 | fit | 0.022 |
| ss_cold_rlow | 1.98 | -40 | fit | 0.021 |
| ss_cold_rlow | 1.98 | -5 | check | 0.023 |
| ss_cold_rlow | 1.98 | 27 | fit | 0.021 |
| ss_cold_rlow | 1.98 | 85 | check | 0.012 |
| ss_cold_rlow | 1.98 | 125 | fit | 0.021 |
| tt | 1.62 | -40 | fit | 0.024 |
| tt | 1.62 | -5 | check | 0.031 |
| tt | 1.62 | 27 | fit | 0.024 |
| tt | 1.62 | 85 | check | 0.004 |
| tt | 1.62 | 125 | fit | 0.025 |
| tt | 1.8 | -40 | fit | 0.024 |
| tt | 1.8 | -5 | check | 0.030 |
| tt | 1.8 | 27 | fit | 0.024 |
| tt | 1.8 | 85 | check | 0.009 |
| tt | 1.8 | 125 | fit | 0.024 |
| tt | 1.98 | -40 | fit | 0.024 |
| tt | 1.98 | -5 | check | 0.028 |
| tt | 1.98 | 27 | fit | 0.024 |
| tt | 1.98 | 85 | check | 0.020 |
| tt | 1.98 | 125 | fit | 0.024 |

## Failures

None.
