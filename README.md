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

Every figure below is from the schematic (no block is drawn yet; rows marked "(extracted)" are the
specification's and stay open for the layout in signoff/pending), untrimmed, and from one run:
`HOME=$(mktemp -d) bash .ci/run` on a fresh clone of commit e288fbf with ../shared beside it, on
2026-12-25, 8 cores (an earlier run on commit 9820a79 gave the same table). The table is copied from
that run's build/signoff/trobi/spec/table.md; the verdict was SIGNOFF OPEN, with the model's row the
one item open (not built yet). The last seven rows are the project's own (power-down pulses and
supply brownouts).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output current, each of the six outputs, typical, 27 C, 1.8 V (extracted) | at least 8.5, at most 11.5 | 9.8909 | uA | tt | 9.8909 | 9.947 | met on the schematic |
| Output current, each output, at every corner, supply and temperature (extracted) | at least 5, at most 17 | 6.9299 | uA | ff_hot_rhigh temp=125 vdd=1.98 | 6.9299 | 13.65 | met on the schematic |
| Output change from 1.62 to 1.98 V, each output (transistors) | at most 3 | 0.7301 | % | tt | 0.013794 | 0.7301 | met on the schematic |
| Every output within 1 % of final, after the supply is final; supply ramp of 100 ns, 1 ns maximum step (extracted) | at most 2 | 1.1109 | us | ff_hot_rhigh tmax=1e-09 tramp=1e-07 | 0.59861 | 1.1109 | met on the schematic |
| Bias-good flag up, after the supply is final; supply ramp of 100 ns, 1 ns maximum step (extracted) | at most 3 | 2.2966 | us | ff_hot_rhigh tmax=1e-09 tramp=1e-07 | 1.2252 | 2.2966 | met on the schematic |
| Flag rise after every output is within 5 % of final; supply ramp of 100 ns, 1 ns maximum step (extracted) | at least 0 | 0.61499 | us | ss_cold_rlow tmax=1e-09 tramp=1e-07 | 0.61499 | 1.4892 | met on the schematic |
| Every output within 1 % of final, after the supply is final; supply ramp of 100 ns, 0.1 ns maximum step (extracted) | at most 2 | 1.1075 | us | ff_hot_rhigh tmax=1e-10 tramp=1e-07 | 0.60003 | 1.1075 | met on the schematic |
| Bias-good flag up, after the supply is final; supply ramp of 100 ns, 0.1 ns maximum step (extracted) | at most 3 | 2.2947 | us | ff_hot_rhigh tmax=1e-10 tramp=1e-07 | 1.2246 | 2.2947 | met on the schematic |
| Flag rise after every output is within 5 % of final; supply ramp of 100 ns, 0.1 ns maximum step (extracted) | at least 0 | 0.61446 | us | ss_cold_rlow tmax=1e-10 tramp=1e-07 | 0.61446 | 1.4891 | met on the schematic |
| Every output within 1 % of final, after the supply is final; supply ramp of 10 us, 1 ns maximum step (extracted) | at most 2 | 0 | us | tt tmax=1e-09 tramp=1e-05 | 0 | 0 | met on the schematic |
| Bias-good flag up, after the supply is final; supply ramp of 10 us, 1 ns maximum step (extracted) | at most 3 | 0.428 | us | ss_cold tmax=1e-09 tramp=1e-05 | 0 | 0.428 | met on the schematic |
| Flag rise after every output is within 5 % of final; supply ramp of 10 us, 1 ns maximum step (extracted) | at least 0 | 1.1402 | us | ff_hot tmax=1e-09 tramp=1e-05 | 1.1402 | 1.6632 | met on the schematic |
| Every output within 1 % of final, after the supply is final; supply ramp of 100 us, 1 ns maximum step (extracted) | at most 2 | 0 | us | tt tmax=1e-09 tramp=0.0001 | 0 | 0 | met on the schematic |
| Bias-good flag up, after the supply is final; supply ramp of 100 us, 1 ns maximum step (extracted) | at most 3 | 0 | us | tt tmax=1e-09 tramp=0.0001 | 0 | 0 | met on the schematic |
| Flag rise after every output is within 5 % of final; supply ramp of 100 us, 1 ns maximum step (extracted) | at least 0 | 5.1342 | us | ss_cold tmax=1e-09 tramp=0.0001 | 5.1342 | 8.1562 | met on the schematic |
| Every output within 1 % of final, after release; power-down release, 1 ns maximum step (extracted) | at most 2 | 1.1486 | us | ff_hot tmax=1e-09 | 0.89906 | 1.1486 | met on the schematic |
| Bias-good flag up, after release; power-down release, 1 ns maximum step (extracted) | at most 3 | 2.1808 | us | ff_hot_rhigh tmax=1e-09 | 1.3536 | 2.1808 | met on the schematic |
| Flag rise after every output is within 5 % of final; power-down release, 1 ns maximum step (extracted) | at least 0 | 0.58482 | us | ff_hot tmax=1e-09 | 0.58482 | 1.5292 | met on the schematic |
| Every output within 1 % of final, after release; power-down release, 0.1 ns maximum step (extracted) | at most 2 | 1.1471 | us | ff_hot tmax=1e-10 | 0.8982 | 1.1471 | met on the schematic |
| Bias-good flag up, after release; power-down release, 0.1 ns maximum step (extracted) | at most 3 | 2.1818 | us | ff_hot_rhigh tmax=1e-10 | 1.3542 | 2.1818 | met on the schematic |
| Flag rise after every output is within 5 % of final; power-down release, 0.1 ns maximum step (extracted) | at least 0 | 0.58847 | us | ff_hot tmax=1e-10 | 0.58847 | 1.5283 | met on the schematic |
| Ratio sigma snk1/snk2, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.23674 | % | tt, sigma of 40 samples | 0.23674 | 0.23674 | met on the schematic |
| Ratio sigma snk1/snk3, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.2389 | % | tt, sigma of 40 samples | 0.2389 | 0.2389 | met on the schematic |
| Ratio sigma snk1/snk4, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.23395 | % | tt, sigma of 40 samples | 0.23395 | 0.23395 | met on the schematic |
| Ratio sigma snk1/src1, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.37416 | % | tt, sigma of 40 samples | 0.37416 | 0.37416 | met on the schematic |
| Ratio sigma snk1/src2, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.34592 | % | tt, sigma of 40 samples | 0.34592 | 0.34592 | met on the schematic |
| Ratio sigma snk2/snk3, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.21727 | % | tt, sigma of 40 samples | 0.21727 | 0.21727 | met on the schematic |
| Ratio sigma snk2/snk4, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.24626 | % | tt, sigma of 40 samples | 0.24626 | 0.24626 | met on the schematic |
| Ratio sigma snk2/src1, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.40002 | % | tt, sigma of 40 samples | 0.40002 | 0.40002 | met on the schematic |
| Ratio sigma snk2/src2, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.35652 | % | tt, sigma of 40 samples | 0.35652 | 0.35652 | met on the schematic |
| Ratio sigma snk3/snk4, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.25313 | % | tt, sigma of 40 samples | 0.25313 | 0.25313 | met on the schematic |
| Ratio sigma snk3/src1, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.4142 | % | tt, sigma of 40 samples | 0.4142 | 0.4142 | met on the schematic |
| Ratio sigma snk3/src2, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.35976 | % | tt, sigma of 40 samples | 0.35976 | 0.35976 | met on the schematic |
| Ratio sigma snk4/src1, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.35905 | % | tt, sigma of 40 samples | 0.35905 | 0.35905 | met on the schematic |
| Ratio sigma snk4/src2, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.30977 | % | tt, sigma of 40 samples | 0.30977 | 0.30977 | met on the schematic |
| Ratio sigma src1/src2, untrimmed, fixed-seed mismatch at typical (schematic) | at most 1 | 0.25652 | % | tt, sigma of 40 samples | 0.25652 | 0.25652 | met on the schematic |
| Quiescent current less the delivered outputs, typical (transistors) | at most 80 | 59.395 | uA | tt | 59.395 | 59.395 | met on the schematic |
| Supply current in power-down, fast process, 125 C (transistors) | at most 200 | 43.477 | nA | ff_hot_rhigh | 43.425 | 43.477 | met on the schematic |
| Current of each output in power-down, which must be zero (transistors) | at most 10 | 0.46487 | nA | ff_hot | 0.021777 | 0.46487 | met on the schematic |
| Current of the start-up branch once the core runs (transistors) | at most 100 | 16.279 | nA | ff_hot_rhigh temp=125 vdd=1.98 | 7.5689 | 16.279 | met on the schematic |
| Phase margin of each feedback loop (transistors) | at least 45 | 64.188 | deg | ss_cold_rlow | 64.188 | 70.714 | met on the schematic |
| Whole circuit through power-up, power-down and release: each output at the end, typical (transistors) | at least 8.5, at most 11.5 | 9.9392 | uA | tt | 9.9392 | 9.947 | met on the schematic |
| Whole circuit through power-up, power-down and release: each output at the end, every corner (transistors) | at least 5, at most 17 | 6.9299 | uA | ff_hot_rhigh | 6.9299 | 13.634 | met on the schematic |
| Bias-good flag while running, share of the supply (transistors) | at least 90 | 100 | % | ff_hot | 100 | 100 | met on the schematic |
| Bias-good flag in power-down, share of the supply (transistors) | at most 10 | 1.8474e-06 | % | ff_hot | 1.3401e-07 | 1.8474e-06 | met on the schematic |
| Model against the transistors on output current (model) | at most 3 |  | % |  |  |  | not measured |
| Output span from -40 to 125 C at typical process, share of the 27 C value (transistors) | at most 40 | 23.321 | % | tt | 23.003 | 23.321 | met on the schematic (stretch) |
| Every output within 1 % of final after a power-down pulse of 0.1, 1 or 10 us from the running state (schematic) | at most 2 | 1.1435 | us | ff_hot tmax=1e-09 tpulse=1e-05 | 0.65022 | 1.1435 | met on the schematic |
| Bias-good flag up after a power-down pulse of 0.1, 1 or 10 us from the running state (schematic) | at most 3 | 2.2863 | us | ff_hot_rhigh tmax=1e-09 tpulse=1e-07 | 1.3328 | 2.2863 | met on the schematic |
| First flag rise after every output is within 5 % of final, after a power-down pulse of 0.1, 1 or 10 us (schematic) | at least 0 | 0.57369 | us | ss_cold_rlow tmax=1e-09 tpulse=1e-07 | 0.57369 | 1.5283 | met on the schematic |
| Every output within 1 % of final after a supply collapse to 0 V of 2 or 20 us (schematic) | at most 2 | 1.6201 | us | ff_hot_rhigh tdown=2e-05 vlow=0 | 1.1021 | 1.6201 | met on the schematic |
| First flag rise after the collapse began, after every output is within 5 % of final (schematic) | at least 0 | 0.72016 | us | tt tdown=2e-06 vlow=0 | 0.72016 | 1.4505 | met on the schematic |
| Every output within 1 % of final after a 10 us dip of the supply to 1.0 V (schematic) | at most 2 | 0.70276 | us | tt tdown=1e-05 vlow=1.0 | 0.5187 | 0.70276 | met on the schematic |
| First flag rise after the dip began, after every output is within 5 % of final (schematic) | at least 0 | 0.82084 | us | ss_cold_rlow tdown=1e-05 vlow=1.0 | 0.82084 | 1.4332 | met on the schematic |

![Function bench at tt: outputs and flag through power-up, power-down and release](doc/function_tt.png)

The plot is from `make run` (`signoff sim signoff/trobi.toml function --corner tt`, schematic).

## What (views)

| view | file |
|---|---|
| block netlists, hand-written SPICE | ip/trobi_core.spice, ip/trobi_startup.spice, ip/trobi_pd.spice, ip/trobi_bank.spice, ip/trobi_bgood.spice |
| wiring (start-up supply on its own port VDDSU) and the IP's top | ip/trobi_nets.spice, ip/trobi.spice |
| benches, plain ngspice decks | benches/*.sp (fixture.sp is the shared surroundings) |
| measurement code (settling, flag, lead, ratios) and its tests | measure/, tests/ |
| sign-off configuration, locked limits, pending list | signoff/trobi.toml, signoff/trobi.limits.toml, signoff/pending |
| design review table, design failures, attempt records | doc/design_review.rst, doc/failures.md, doc/attempts.md |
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

CI (`.ci/run`) installs what it uses and runs `make test`. On this machine (8 cores) the
whole of `make test` took 171 s in the run above (248 s in the earlier one; pytest about 5 s, the
rest `signoff run`); CI aims at 30 minutes.
