# Output noise from 1 Hz to 10 MHz, tt, 27 C, 1.8 V

Written by `model/records.py` (`make records`) on 2026-12-25, from these runs:

    signoff sim signoff/trobi.toml model --corner tt -j 4 --at transient=0 --at temp=27 --at vdd=1.8

Output noise current density from .noise of the core and bank (ngspice has no
periodic noise analysis and its devices are silent in transient). R1's share of
SNK1's noise power at 1 kHz: 0.4 %.

| frequency (Hz) | SNK1 (pA/rtHz) | SNK2 (pA/rtHz) | SNK3 (pA/rtHz) | SNK4 (pA/rtHz) | SRC1 (pA/rtHz) | SRC2 (pA/rtHz) |
|---|---|---|---|---|---|---|
| 1 | 194 | 194 | 194 | 194 | 185 | 185 |
| 10 | 67 | 67 | 67 | 67 | 63.2 | 63.2 |
| 100 | 24.2 | 24.2 | 24.2 | 24.2 | 22.7 | 22.7 |
| 1000 | 9.4 | 9.4 | 9.4 | 9.4 | 8.8 | 8.8 |
| 10000 | 4.65 | 4.65 | 4.65 | 4.65 | 4.44 | 4.44 |
| 100000 | 3.52 | 3.52 | 3.52 | 3.52 | 3.43 | 3.43 |
| 1e+06 | 2.7 | 2.7 | 2.7 | 2.7 | 2.33 | 2.33 |
| 1e+07 | 1.85 | 1.86 | 1.86 | 1.86 | 1.03 | 1.03 |

Integrated from 1 Hz to 10 MHz: SNK1 6.23 nA rms, SNK2 6.23 nA rms, SNK3 6.23 nA rms, SNK4 6.23 nA rms, SRC1 4.61 nA rms, SRC2 4.61 nA rms.

## Failures

None.
