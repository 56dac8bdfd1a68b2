# Trobi datasheet

Threshold-referenced bias generator, SKY130 1.8 V devices. Written by doc/datasheet_tables.py from
doc/datasheet_template.md and the sign-off runs named in each section.

## 1. Description

Trobi is a bias generator for the power-gated analog islands of a processor, such as PLL charge
pumps, clock buffers and thermal-sense channels. It delivers six untrimmed 10 uA outputs, four
cascoded NMOS sinks and two cascoded PMOS sources, and a bias-good flag, BGOOD. The reference current
is the gate-source voltage of an NMOS transistor over a poly resistor, I = VGS(MN1)/R1, held by a
self-biased loop. A start-up circuit lifts the loop out of its zero-current state whenever the supply
rises or power-down is released, and is cut off by the core's own current once it runs. A cascode
mirror bank copies the core current to the outputs. BGOOD rises only once every output is within
5 % of its final value, from a window comparator between the core's two branches and a timer
referenced to R1.

```
 PD ──►┌──────────┐ PDI, PDB
       │ trobi_pd │ input buffer, pulse stretcher; clamps every rail to its off level
       └──────────┘
 ┌───────────────┐ NX,PC  ┌─────────────────────────┐  PG,PC  ┌──────────────────────────┐
 │ trobi_startup ├───────►│ trobi_core              ├────────►│ trobi_bank               │──► SNK1..4
 │ SU while MN1's│◄───────┤ MN1 (VGS ref), R1,      │         │ feed ─► NG/NC diode ─►   │
 │ copy MS3 on NY│   NY   │ MN2 follower, PMOS      │         │ sinks; NMOS feed ─►      │──► SRC1..2
 │ loses to a    │        │ mirror PG + cascode PC  │         │ PGB/PCB diode ─► sources │
 │ pull-up; kicks│        └───────────┬─────────────┘         └────────────┬─────────────┘
 │ NG, PCB       ├─SU──┐              │ NY                     PGB, PCB    │
 └───────────────┘     ▼              ▼                                    ▼
               ┌────────────────────────────────────────────────────────────────┐
               │ trobi_bgood: window comparator (MN1 replica against bank       │──► BGOOD
               │ canaries), timer on Ct referenced to the core; reset by SU, PD │
               └────────────────────────────────────────────────────────────────┘
```

## 2. Pin description

The pins of the IP's top cell, ip/trobi.spice, are listed below.

| Pin | Type | Domain | Description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | supply, power-gated with the island |
| VSS | ground | | ground and substrate |
| PD | digital input | VDD | power-down, active high; drives only a Schmitt-trigger input |
| SNK1..SNK4 | current input | see section 6 | 10 uA sinks, cascoded NMOS |
| SRC1, SRC2 | current output | see section 6 | 10 uA sources, cascoded PMOS |
| BGOOD | digital output | VDD | bias good, CMOS, drives a kit logic input; low in power-down |

## 3. Operating conditions

Every figure of this datasheet holds over the conditions below. The five corners are those of
signoff/trobi.limits.toml.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Supply ramp, 0 V to VDD, judged | 0.1 | | 100 | us |
| Process, resistor and capacitor corners | tt; ss with R and C high or low; ff with R and C low or high | | | |

## 4. Electrical characteristics

Figures are untrimmed. Min and max are over the five corners and over every supply and temperature
at which a row is judged; typ is the tt corner at 1.8 V and 27 C. The columns before the limit come
from the CI run of commit e39467f (HOME=$(mktemp -d) bash .ci/run on a fresh clone, 2026-12-26), in which trobi_core, trobi_startup and trobi_bank are simulated from their extracted
layouts (capacitance only) and trobi_pd and trobi_bgood from their netlists with estimated wire
loads. The last column is the same row on the schematic of every block, from
`make schematic` (`signoff sim signoff/trobi.toml BENCH --corner C --schematic` for every bench and
corner), run on commits 72b46b9 and cfa45d6, whose netlists and benches are the same.

### 4.1 Output current

The output current and its dependence on supply and temperature are listed below.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Schematic, min to max |
|---|---|---|---|---|---|---|---|
| Output current, each output | tt, 27 C, 1.8 V | 9.945 | 9.946 | 9.947 | uA | >= 8.5 <= 11.5 | 9.945 to 9.947 |
| Output current, each output | five corners, -40 to 125 C, 1.62 to 1.98 V | 6.893 | 9.946 | 13.65 | uA | >= 5 <= 17 | 6.892 to 13.65 |
| Output change with supply | 1.62 to 1.98 V, each corner | 0.06894 | 0.07387 | 0.2536 | % | <= 3 | 0.06899 to 0.2511 |
| Output span, -40 to 125 C, of the 27 C value | tt, 1.8 V | 23.46 | 23.47 | 23.48 | % | <= 40 | 23.46 to 23.48 |
| Mirror error behind each diode-side cascode | 1.62, 1.8, 1.98 V | 0.001525 | 0.02797 | 0.5033 | % | <= 1 | 0.001464 to 0.4991 |
| Least VDS - VDS,sat of the mains and output cascodes | 1.62, 1.8, 1.98 V | 51.68 | 367.1 | 1510 | mV | >= 50 | 52 to 1509 |

### 4.2 Matching

Ratio sigma is the standard deviation of the ratio of two outputs over 40 fixed-seed mismatch samples
at tt (mismatch bench). The model's figures for matching are in section 5.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Schematic, min to max |
|---|---|---|---|---|---|---|---|
| Ratio sigma SNK1/SNK2 | tt, 40 fixed seeds | 0.1941 | 0.1941 | 0.1941 | % | <= 1 | 0.2475 to 0.2475 |
| Ratio sigma SNK1/SNK3 | tt, 40 fixed seeds | 0.2319 | 0.2319 | 0.2319 | % | <= 1 | 0.2271 to 0.2271 |
| Ratio sigma SNK1/SNK4 | tt, 40 fixed seeds | 0.1954 | 0.1954 | 0.1954 | % | <= 1 | 0.2584 to 0.2584 |
| Ratio sigma SNK1/SRC1 | tt, 40 fixed seeds | 0.3691 | 0.3691 | 0.3691 | % | <= 1 | 0.2974 to 0.2974 |
| Ratio sigma SNK1/SRC2 | tt, 40 fixed seeds | 0.3439 | 0.3439 | 0.3439 | % | <= 1 | 0.3388 to 0.3388 |
| Ratio sigma SNK2/SNK3 | tt, 40 fixed seeds | 0.2578 | 0.2578 | 0.2578 | % | <= 1 | 0.2376 to 0.2376 |
| Ratio sigma SNK2/SNK4 | tt, 40 fixed seeds | 0.2375 | 0.2375 | 0.2375 | % | <= 1 | 0.236 to 0.236 |
| Ratio sigma SNK2/SRC1 | tt, 40 fixed seeds | 0.3827 | 0.3827 | 0.3827 | % | <= 1 | 0.3615 to 0.3615 |
| Ratio sigma SNK2/SRC2 | tt, 40 fixed seeds | 0.3489 | 0.3489 | 0.3489 | % | <= 1 | 0.3696 to 0.3696 |
| Ratio sigma SNK3/SNK4 | tt, 40 fixed seeds | 0.2254 | 0.2254 | 0.2254 | % | <= 1 | 0.2092 to 0.2092 |
| Ratio sigma SNK3/SRC1 | tt, 40 fixed seeds | 0.3575 | 0.3575 | 0.3575 | % | <= 1 | 0.3319 to 0.3319 |
| Ratio sigma SNK3/SRC2 | tt, 40 fixed seeds | 0.3214 | 0.3214 | 0.3214 | % | <= 1 | 0.305 to 0.305 |
| Ratio sigma SNK4/SRC1 | tt, 40 fixed seeds | 0.3394 | 0.3394 | 0.3394 | % | <= 1 | 0.3378 to 0.3378 |
| Ratio sigma SNK4/SRC2 | tt, 40 fixed seeds | 0.3141 | 0.3141 | 0.3141 | % | <= 1 | 0.335 to 0.335 |
| Ratio sigma SRC1/SRC2 | tt, 40 fixed seeds | 0.2239 | 0.2239 | 0.2239 | % | <= 1 | 0.2843 to 0.2843 |

### 4.3 Supply current

Quiescent current excludes the delivered outputs and holds with every output on its consumer: each
open or sleeping output adds its 10 uA (section 6), so that with three or more open it is over the
specification's 80 uA at tt. Power-down current is read from a confirmed settled operating point.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Schematic, min to max |
|---|---|---|---|---|---|---|---|
| Quiescent current less the delivered outputs | tt, every output on its consumer | 59.7 | 59.7 | 59.7 | uA | <= 80 | 59.7 to 59.7 |
| Supply current in power-down | ff_hot, 125 C | 42.54 |  | 42.54 | nA | <= 200 | 42.47 to 42.47 |
| Output current in power-down | five corners | 0.004288 | 0.006293 | 0.4584 | nA | <= 10 | 0.004061 to 0.4584 |
| Start-up branch current while running | five corners, grid | 25.02 | 44.54 | 78.25 | nA | <= 100 | 25.02 to 78.25 |

### 4.4 Start-up, power-down release and flag timing

Times run from the instant the supply is final or PD is released. Settling is to 1 % of each
output's final value, and the flag lead is the time from the outputs' entry into 5 % to the first rise of
BGOOD (positive when BGOOD rises later).

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Schematic, min to max |
|---|---|---|---|---|---|---|---|
| Outputs within 1 % after the supply is final | 100 ns ramp | 0.8788 | 1.008 | 1.393 | us | <= 2 | 0.8537 to 1.404 |
| BGOOD up after the supply is final | 100 ns ramp | 1.609 | 1.886 | 2.38 | us | <= 3 | 1.59 to 2.398 |
| BGOOD after every output is within 5 % | 100 ns ramp | 0.8287 | 1.089 | 1.354 | us | >= 0 | 0.8371 to 1.355 |
| Outputs within 1 % after the supply is final | 10 us ramp | 0 | 0 | 0 | us | <= 2 | 0 to 0 |
| BGOOD up after the supply is final | 10 us ramp | 0 | 0 | 0.04303 | us | <= 3 | 0 to 0.02606 |
| BGOOD up after the supply is final | 100 us ramp | 0 | 0 | 0 | us | <= 3 | 0 to 0 |
| BGOOD after every output is within 5 % | 100 us ramp | 1.54 | 6.968 | 6.968 | us | >= 0 | 1.559 to 6.966 |
| Outputs within 1 % after PD release | release | 1.048 | 1.048 | 1.492 | us | <= 2 | 1.027 to 1.595 |
| BGOOD up after PD release | release | 1.798 | 2.011 | 2.547 | us | <= 3 | 1.77 to 2.609 |
| BGOOD after every output is within 5 % | release | 0.854 | 1.13 | 1.37 | us | >= 0 | 0.8482 to 1.365 |
| Outputs within 1 %, core off at DC | supply present | 0.8616 | 0.8683 | 1.273 | us | <= 8 | 0.8406 to 1.381 |
| BGOOD up, core off at DC | supply present | 1.541 | 1.779 | 2.188 | us | <= 10 | 1.53 to 2.247 |
| Outputs within 1 %, 40 samples a corner | 100 ns ramp, ss_cold_rlow and ff_hot_rhigh | 0.8579 |  | 1.423 | us | <= 2 | 0.8319 to 1.435 |
| BGOOD up, 40 samples a corner | 100 ns ramp, ss_cold_rlow and ff_hot_rhigh | 1.524 |  | 2.469 | us | <= 3 | 1.526 to 2.534 |
| Highest output above its final | 100 ns, 10 us, 100 us ramps | 0.03768 | 0.1623 | 2.333 | % | <= 50 | 0.02261 to 1.989 |
| Highest output above its final | release and PD pulses | 0.1245 | 2.104 | 2.621 | % | <= 50 | 0.1252 to 0.1661 |
| Outputs within 1 % after a supply collapse | 2 or 20 us to 0 V | 0.9132 | 0.9876 | 1.32 | us | <= 2 | 0.8142 to 1.34 |
| Outputs within 1 % after a dip | 10 us to 1.0 V | 0.3194 | 0.5234 | 0.5761 | us | <= 2 | 0.523 to 0.6832 |
| Phase margin of the core loop | five corners | 66.87 | 69.4 | 72.21 | deg | >= 45 | 66.68 to 72.23 |

### 4.5 Every starting state

After a supply event (a collapse or a dip) or a PD pulse, the outputs come back within the release
limits, 2 us to 1 % and 3 us to the flag. From a forced core state, with the supply settled, they
come back within the project's 8 us to 1 % and 10 us to the flag. The pulses of 2 ns that the input
buffer filters at the slow corners leave the outputs and BGOOD undisturbed, and count as a flag high
throughout.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Schematic, min to max |
|---|---|---|---|---|---|---|---|
| Outputs within 1 % from a forced core state | NX, PC, PG at VSS or VDD, supply settled | 0.573 | 2.003 | 3.995 | us | <= 8 | 0.595 to 2.73 |
| BGOOD up from a forced core state | NX, PC, PG at VSS or VDD, supply settled | 1.142 | 2.846 | 5.02 | us | <= 10 | 1.135 to 3.631 |
| BGOOD after every output is within 5 % | forced core states, supply settled | 0.6122 | 1.015 | 1.395 | us | >= 0 | 0.6179 to 1.354 |
| Outputs within 1 % after a 20 us dip | to 0.6 to 1.2 V | 0.2 | 0.6727 | 1.064 | us | <= 2 | 0.1206 to 1.113 |
| BGOOD up after a 20 us dip | to 0.6 to 1.2 V | 0.4805 | 1.17 | 1.683 | us | <= 3 | 0.4845 to 1.718 |
| BGOOD after every output is within 5 % | 20 us dips | 0.1972 | 0.7449 | 1.07 | us | >= 0 | 0.1321 to 1.072 |
| Highest output above its final | 20 us dips | 0 | 0.1355 | 13.22 | % | <= 50 | 0 to 6.205 |
| Outputs within 1 % after a PD pulse | 2 to 50 ns | 0 | 0.9877 | 1.404 | us | <= 2 | 0 to 1.518 |
| BGOOD up after a PD pulse | 2 to 50 ns | 0 | 1.917 | 2.455 | us | <= 3 | 0 to 2.518 |
| BGOOD after every output is within 5 % | PD pulses of 2 to 50 ns | 0.8222 | 1.098 | 4.271 | us | >= 0 | 0.8163 to 4.293 |
| Highest output above its final | PD pulses of 2 to 50 ns | 0.00501 | 1.794 | 16.62 | % | <= 50 | 0.0003848 to 3.942 |
| BGOOD with the core at zero current, share of VDD | SU held low | 1.34e-07 | 1.848e-07 | 1.87e-06 | % | <= 10 | 1.34e-07 to 1.87e-06 |

### 4.6 Consumers and supply

A consumer may let go of its pin while the others run. Compliance is the voltage each output needs
across it (pin to VSS for a sink, VDD to pin for a source) to stay within 1 % of its current at its
consumer's voltage, swept to the far rail. Supply rejection moves the IP's supply alone, with the
consumers' supply quiet. It falls with frequency: at 10 MHz a source of the drawn bank follows the
supply's relative change almost one for one at ff_hot_rhigh, and a consumer that needs a quiet bias
there must filter it. For output resistance and supply rejection, typ is the worst of the six
outputs at tt (a source's), and min and max span every output at every corner. The sleep row of the
drawn bank is the open finding S4-8 of doc/design_review.rst: a pin switched back couples into its
neighbour's track for about 3 ns.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Schematic, min to max |
|---|---|---|---|---|---|---|---|
| Change of the other outputs while one consumer sleeps | SNK1 or SRC1, 1 us, path or supply switched | 0.02566 | 0.7823 | 3.797 | % | <= 2 | 0.002447 to 1.544 |
| Voltage across an output for 1 % of its current | pin to its far rail | 0.4896 | 0.5775 | 0.6957 | V | <= 0.75 | 0.4896 to 0.6952 |
| Output resistance at the consumer's voltage | each output | 56.81 | 85.42 | 444.6 | MOhm |  | 56.81 to 444.6 |
| Supply rejection, (dI/I)/(dV/V) | 1 kHz | -50.39 | -45.13 | -34.73 | dB |  | -50.41 to -34.81 |
| Supply rejection, (dI/I)/(dV/V) | 1 MHz | -19.43 | -15.15 | -13.37 | dB |  | -23.49 to -17.71 |
| Supply rejection, (dI/I)/(dV/V) | 10 MHz | -19.22 | -6.233 | -3.822 | dB |  | -22.11 to -10.31 |
| Mirror ratio error with the drawn sa and sb | each mirror, per unit | 0 | 0 | 0 | % | >= -1 <= 1 | 0 to 0 |

### 4.7 Bias-good flag

The flag levels and the margins of its comparators are listed below. A margin is the mean less
3 sigma of 40 fixed-seed samples, as a share of current.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Schematic, min to max |
|---|---|---|---|---|---|---|---|
| BGOOD while running, share of VDD | five corners | 100 | 100 | 100 | % | >= 90 | 100 to 100 |
| BGOOD in power-down, share of VDD | five corners | 1.34e-07 | 1.848e-07 | 1.847e-06 | % | <= 10 | 1.34e-07 to 1.847e-06 |
| Window low side margin, mean less 3 sigma | 40 samples | 9.522 | 12.82 | 16.06 | % | >= 0 | 7.976 to 14.53 |
| Window high side margin, mean less 3 sigma | 40 samples | 9.966 | 11.3 | 12.43 | % | >= 0 | 8.81 to 11.22 |
| Headroom comparison margin, mean less 3 sigma | 40 samples | 10.09 | 13.52 | 13.92 | % | >= 0 | 9.293 to 13.24 |

## 5. Model figures

The figures in this section are the model's (model/trobi_model.py), marked as such. The model takes
its parameters from block runs at each corner (core, start-up and bank together, the noise bench on
core and bank, and the flag block alone), never from the whole circuit, and is compared with the
whole circuit at the same corner by the command bench `model` (model/bench.py). Agreement on output
current is the locked row model_agreement (at most 3 %). Start-up and flag times are the model's
first-order predictions beside the whole circuit's figures from the same run, which is the start-up
bench's deck at a 100 ns ramp. The noise figures are from .noise (ngspice has no periodic noise
analysis and its devices are silent in transient). The table is from the CI run of commit e39467f (HOME=$(mktemp -d) bash .ci/run on a fresh clone, 2026-12-26).

| Corner | Model error, worst output (%) | Settling, model / circuit (us) | BGOOD, model / circuit (us) | k*R1*Ct (us) | TC (ppm/K) | Line (%/V) | Ratio sigma, model (%) | Noise at 1 kHz (pA/rtHz) | R1's share (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.06204 | 0.993 / 1.008 | 1.329 / 1.886 | 0.6822 | -1428 | 0.03487 | 0.3943 | 9.402 | 0.4382 |
| ss_cold | 0.04181 | 0.8417 / 0.9957 | 1.433 / 2.188 | 0.8833 | -1257 | 0.06037 | 0.485 | 10.3 | 0.2426 |
| ff_hot | 0.06008 | 1.205 / 1.24 | 1.288 / 1.786 | 0.5041 | -1685 | 0.1217 | 0.3226 | 8.576 | 0.8438 |
| ss_cold_rlow | 0.0214 | 0.706 / 0.8788 | 0.9965 / 1.609 | 0.5356 | -1126 | 0.1735 | 0.427 | 12.62 | 0.2188 |
| ff_hot_rhigh | 0.016 | 1.47 / 1.393 | 1.782 / 2.38 | 0.825 | -1828 | 0.1264 | 0.369 | 6.938 | 0.9445 |

The start-up prediction is t_inject + ln(100) (tau_loop + tau_bank): the injector's charge into NX
up to V_NX - VGS1, then the core loop's unity-gain frequency and the bank's bandwidth, both from AC
runs of the blocks. The flag prediction adds k*R1*Ct to the start-up time to 5 %. The model does not
hold the start-up's own release of SU or the flag's window logic, so its flag time is short of the
circuit's by 0.4 to 0.7 us.

Records too long for CI go through the model (`make records`, results in doc/records/ with their
commands):

- Output current from -40 to 125 C in 5 C steps at 1.62, 1.8 and 1.98 V at each of the five
  corners' process and resistor settings (doc/records/iout_temperature.md), with the model checked
  against the whole circuit at -5 and 85 C, which its fit never used.
- The output noise spectrum from 1 Hz to 10 MHz at tt (doc/records/noise_tt.md).
- The ratio yield over 10,000 model draws at each corner (doc/records/ratio_yield.md).

## 6. Consumers

The benches load every output with the consumer that the IP is sized for. A sink drives the input
mirror of a consumer, a pfet_01v8_lvt diode W=40 L=1 on the island's supply. A source drives an
nfet_01v8 diode W=4 L=1 to VSS. With these loads, the least margin of any output's two stacked
devices above VDS,sat(main) + VDS,sat(cascode) is 0.509 V, at ff_hot, 1.62 V (sat bench at 1.62, 1.8 and
1.98 V at every corner, in the CI run of section 4). A sink holds its current within 1 % down to
0.75 V at its pin and a source up to VDD - 0.75 V (compliance row of section 4.6).

A pin may be left open: a clamp on each pin holds its stack in saturation (a sink's pin stops near
0.4 V, a source's just below its cascodes' source), and each output's cascodes have a gate of their
own behind 200 kOhm, so that the other outputs keep running. A consumer switched off and back
moves the other outputs
by up to 3.797 % on the drawn bank (ff_hot_rhigh; 1.544 % on the schematic), over the project's 2 %: the row sleep_others stands in signoff/pending (section 4.6, finding S4-8 of doc/design_review.rst).

An open or sleeping output keeps its current: a sink's clamp (drain on VDD, gate on NC) feeds it
from VDD, and a source's clamp passes it to VSS, so its 10 uA is drawn from VDD and delivered
nowhere, and adds to the quiescent current of section 4.3.

## 7. Power-down and start-up sequences

**Start-up.** The start-up senses the core's current alone. MS3, a tenth of MN1 on NY, pulls the
detector node D against twelve long PMOS with their gates on VSS, so that D is high while MN1 carries
less than about 0.3 to 0.8 uA. D also follows the supply through a small capacitor and is set high in
power-down. While D is high, SU turns on the injector MS1, which lifts the core's node NX, pulls the
cascode gate PC down, and kicks the bank's rails: NG to a replica of its running level, and PCB.
BGOOD stays low while SU is high, and the flag block's own copy of the detector holds its window
closed while MN1's current is short. Once the window comparator sees the core's two branches in their running ratio, the
timer charges Ct and BGOOD rises about k*R1*Ct later. The start-up rows hold for ramps of 100 ns
(at time steps of 1 and 0.1 ns), 10 us and 100 us, and from the core's off state at DC.

**Power-down.** With PD high, the input buffer turns every block off: the mirror gates and cascode
gates are clamped to VDD, NX, NY and the sink rail to VSS, and the inner nodes of the source units
are pulled to VSS. BGOOD is driven low. The buffer stretches any pulse that passes its input to a
power-down of 76 to 157 ns after a 5 ns pulse, through a Schmitt trigger, so that a pulse either leaves the
outputs alone or ends in a whole restart. The detector node D is set high, so that the release
restarts the core.

**Release.** When PD falls, the clamps let go, SU is lifted and the core starts as from a supply
ramp. A PD pulse of 2 ns to 10 us from the running state is followed by a full restart, or by
nothing where the input buffer filters it; the pdpulse and pdglitch rows cover it.

**Supply collapse.** After a collapse to 0 V for 2 or 20 us, or a 20 us dip to any level from 0.6 to
1.2 V, the outputs recover and BGOOD rises again no earlier than the outputs are within 5 % (brownout
and dip rows).

## 8. Typical curves

The output current against temperature at the five corners' process and resistor settings is from
the model (`make records`, doc/records/iout_temperature.md).

![Output current against temperature](iout_temperature.png)

Start-up from a 100 ns ramp and PD release, outputs and BGOOD, at ss_cold_rlow and ff_hot_rhigh
(`make plots`, measure/plot_transients.py, extracted core, start-up and bank):

![Start-up and release at ss_cold_rlow](transient_ss_cold_rlow.png)

![Start-up and release at ff_hot_rhigh](transient_ff_hot_rhigh.png)

Output noise current density at tt, from .noise of the extracted core and bank (`make records`,
noise record):

![Output noise density](noise_tt.png)

## 9. Layout

Core, start-up and bank are drawn by layout/trobi.tcl from the kit's device generators (`make
layout`). The mirror bank is common-centroid with end dummies, R1 and RNC sit between dummies, and
the core mirror is interleaved ABBA. The bank's feed MPF and MPFC are drawn as four units each of
the core's MP1 and MP1C. Every guard ring is wired to its rail: layout/latchup.py, run by `make
layout`, finds no diffusion farther than 3.07 um (core), 1.63 um (start-up) and 7.38 um (bank) from
a wired tap of its kind, against 15 um. With each mirror main's drawn sa and sb on the devices, every
mirror ratio is within 0.001 % of its schematic value at the five corners (mirror_stress row, stress
bench). The flag and power-down blocks are not drawn. Sizes are the bounding boxes of the GDS cells.

| Cell | Width (um) | Height (um) | Area (um^2) |
|---|---|---|---|
| trobi_core | 62.5 | 82.3 | 5145 |
| trobi_startup | 62.3 | 50.6 | 3155 |
| trobi_bank | 304.5 | 149.6 | 45538 |

| trobi_core | trobi_startup | trobi_bank |
|---|---|---|
| ![trobi_core](layout_trobi_core.png) | ![trobi_startup](layout_trobi_startup.png) | ![trobi_bank](layout_trobi_bank.png) |
