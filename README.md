# Trobi

Trobi is a threshold-referenced bias generator in SKY130 1.8 V devices for the power-gated analog
islands of a processor: PLL charge pumps, clock buffers and thermal-sense channels. It gives six
10 uA outputs, four cascoded sinks and two cascoded sources, that come up from a dead supply or a
power-down release every time, with no zero-current state left, and a bias-good flag that rises only
once every output is within 5 % of its final value. Supply 1.62 to 1.98 V, junction -40 to 125 C.

## Who, why, how

- **Who:** the analog designers of Trobi; for the designers of the analog islands that consume it.
- **Why:** a power-gated island is biased from scratch at every wake-up, so its bias must start at
  every corner and say when it is good.
- **How:** the output is a gate-source voltage over a resistor, I = VGS(MN1)/R1, in a self-biased
  loop (the threshold-referenced current source of the textbooks, e.g. the VGS/R reference in
  Razavi's *Design of Analog CMOS Integrated Circuits*, chapter on bandgap and current references).
  A start-up injector is cut off by the core's own current; a cascode mirror bank distributes the
  current; a window comparator between the core's two branches and a timer referenced to the core
  make the flag.

```
 PD ──►┌──────────┐ PDI, PDB
       │ trobi_pd │ input buffer; clamps every rail to its off level
       └──────────┘
 ┌───────────────┐ NX,PC  ┌─────────────────────────┐  PG,PC  ┌──────────────────────────┐
 │ trobi_startup ├───────►│ trobi_core              ├────────►│ trobi_bank               │──► SNK1..4
 │ SU: pull-up,  │◄───────┤ MN1 (VGS ref), R1,      │         │ feed ─► NG/NC diode ─►   │
 │ cut by MS3 on │   NY   │ MN2 follower, PMOS      │         │ sinks; NMOS feed ─►      │──► SRC1..2
 │ NY; kicks NG, │        │ mirror PG + cascode PC  │         │ PGB/PCB diode ─► sources │
 │ PGB, PCB      ├─SU──┐  └───────────┬─────────────┘         └────────────┬─────────────┘
 └───────────────┘     │              │ NY                     PGB, PCB    │
                       ▼              ▼                                    ▼
               ┌────────────────────────────────────────────────────────────────┐
               │ trobi_bgood: window comparator (MN1 replica against bank       │──► BGOOD
               │ canaries), timer on Ct referenced to the core; reset by SU, PD │
               └────────────────────────────────────────────────────────────────┘
```

## Results

RESULTS_TABLE

## What (views)

| view | file |
|---|---|
| block netlists, hand-written SPICE | ip/trobi_core.spice, ip/trobi_startup.spice, ip/trobi_pd.spice, ip/trobi_bank.spice, ip/trobi_bgood.spice |
| wiring (start-up supply on its own port VDDSU) and the IP's top | ip/trobi_nets.spice, ip/trobi.spice |
| benches, plain ngspice decks | benches/*.sp (fixture.sp is the shared surroundings) |
| measurement code (settling, flag, lead, ratios) and its tests | measure/, tests/ |
| sign-off configuration, locked limits, pending list | signoff/trobi.toml, signoff/trobi.limits.toml, signoff/pending |
| design review table, design failures, attempt records | docs/review.md, docs/failures.md, docs/attempts.md |
| layout, model, datasheet | not built yet (signoff/pending) |

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | supply, power-gated with the island |
| VSS | ground | | ground |
| PD | in | VDD | power-down, active high, CMOS; drives only the input buffer |
| SNK1..SNK4 | in (current) | 0.7 V to VDD at the pin | 10 uA sinks, cascoded NMOS |
| SRC1..SRC2 | out (current) | VSS to VDD - 0.7 V at the pin | 10 uA sources, cascoded PMOS |
| BGOOD | out | VDD | bias good, CMOS; high once every output is within 5 % of final; low in power-down |

## Key parameters (limits of signoff/trobi.limits.toml; figures in the results above)

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| output current, typical (27 C, 1.8 V) | 8.5 | 10 | 11.5 | uA |
| output current, every corner, supply and temperature | 5 | | 17 | uA |
| line, 1.62 to 1.98 V | | | 3 | % |
| settling to 1 % after supply final or release | | | 2 | us |
| flag up after supply final or release | | | 3 | us |
| flag after every output within 5 % | 0 | | | us |
| ratio sigma, any two outputs (untrimmed, 40 fixed seeds) | | | 1 | % |
| quiescent current less the outputs, typical | | | 80 | uA |
| supply current in power-down, ff, 125 C | | | 200 | nA |

Every figure is untrimmed.

## Status

| stage | status |
|---|---|
| specification | locked limits copied unchanged into signoff/ |
| schematic | all five blocks, hand-written SPICE |
| schematic simulation | every locked row but the model's has its bench; results above, open rows in signoff/pending |
| layout, extraction, extracted simulation, LVS, DRC | not started (signoff/pending) |
| model of errors and noise | not started (signoff/pending) |

## Use

Tools the project needs, all on this kind of machine: ngspice, the SKY130 kit under PDK_ROOT, Python 3
with the packages of requirements.txt, and **signoff**, the sign-off command (`signoff help`). The
last line of `signoff run` is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, which the test command prints.

From a fresh clone, two commands do all the set-up and the work:

    make run     # the whole circuit at typical through power-up, power-down and release:
                 # prints its figures and writes build/function_tt.png
    make test    # the measurement tests, then `signoff run` on each configuration in signoff/,
                 # then signoff/pending; fails on SIGNOFF FAIL or ERROR

CI (`.ci/run`) installs what it uses and runs `make test`. CI_TIME
