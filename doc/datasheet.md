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
       │ trobi_pd │ input buffer; clamps every rail to its off level
       └──────────┘
 ┌───────────────┐ NX,PC  ┌─────────────────────────┐  PG,PC  ┌──────────────────────────┐
 │ trobi_startup ├───────►│ trobi_core              ├────────►│ trobi_bank               │──► SNK1..4
 │ SU: stack     │◄───────┤ MN1 (VGS ref), R1,      │         │ feed ─► NG/NC diode ─►   │
 │ gated by NX,  │   NY   │ MN2 follower, PMOS      │         │ sinks; NMOS feed ─►      │──► SRC1..2
 │ cut by MS3 on │        │ mirror PG + cascode PC  │         │ PGB/PCB diode ─► sources │
 │ NY; kicks NG, │        └───────────┬─────────────┘         └────────────┬─────────────┘
 │ PCB           ├─SU──┐              │ NY                     PGB, PCB    │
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
from one CI run, `HOME=$(mktemp -d) bash .ci/run` on a fresh clone of commit bd1ca59 with ../shared beside it (2026-12-25), whose `signoff run signoff/trobi.toml` ended SIGNOFF PASS, in which trobi_core, trobi_startup and trobi_bank are simulated from their extracted
layouts (capacitance only) and trobi_pd and trobi_bgood from their netlists with estimated wire
loads. The last column is the same row on the schematic of every block, from
`signoff sim signoff/trobi.toml BENCH --corner C --schematic` at each corner, run on commit 01db363,
whose netlists and benches the later commits change only in their comments and column layout.

### 4.1 Output current

The output current and its dependence on supply and temperature are listed below.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Schematic, min to max |
|---|---|---|---|---|---|---|---|
| Output current, each output | tt, 27 C, 1.8 V | 9.945 | 9.947 | 9.948 | uA | >= 8.5 <= 11.5 | 9.945 to 9.948 |
| Output current, each output | five corners, -40 to 125 C, 1.62 to 1.98 V | 6.894 | 9.947 | 13.65 | uA | >= 5 <= 17 | 6.895 to 13.65 |
| Output change with supply | 1.62 to 1.98 V, each corner | 0.07015 | 0.07621 | 0.2256 | % | <= 3 | 0.06998 to 0.2236 |
| Output span, -40 to 125 C, of the 27 C value | tt, 1.8 V | 23.44 | 23.45 | 23.45 | % | <= 40 | 23.44 to 23.45 |
| Mirror error behind each diode-side cascode | 1.62, 1.8, 1.98 V | 0.001525 | 0.02797 | 0.5033 | % | <= 1 | 0.001464 to 0.4991 |
| Least VDS - VDS,sat of the mains and output cascodes | 1.62, 1.8, 1.98 V | 51.68 | 367.1 | 1510 | mV | >= 50 | 52 to 1509 |

### 4.2 Matching

Ratio sigma is the standard deviation of the ratio of two outputs over 40 fixed-seed mismatch samples
at tt (mismatch bench). The model's figures for matching are in section 5.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Schematic, min to max |
|---|---|---|---|---|---|---|---|
| Ratio sigma SNK1/SNK2 | tt, 40 fixed seeds | 0.1932 | 0.1932 | 0.1932 | % | <= 1 | 0.2415 to 0.2415 |
| Ratio sigma SNK1/SNK3 | tt, 40 fixed seeds | 0.194 | 0.194 | 0.194 | % | <= 1 | 0.229 to 0.229 |
| Ratio sigma SNK1/SNK4 | tt, 40 fixed seeds | 0.1991 | 0.1991 | 0.1991 | % | <= 1 | 0.2173 to 0.2173 |
| Ratio sigma SNK1/SRC1 | tt, 40 fixed seeds | 0.2915 | 0.2915 | 0.2915 | % | <= 1 | 0.3251 to 0.3251 |
| Ratio sigma SNK1/SRC2 | tt, 40 fixed seeds | 0.3226 | 0.3226 | 0.3226 | % | <= 1 | 0.2649 to 0.2649 |
| Ratio sigma SNK2/SNK3 | tt, 40 fixed seeds | 0.2284 | 0.2284 | 0.2284 | % | <= 1 | 0.2448 to 0.2448 |
| Ratio sigma SNK2/SNK4 | tt, 40 fixed seeds | 0.2315 | 0.2315 | 0.2315 | % | <= 1 | 0.2341 to 0.2341 |
| Ratio sigma SNK2/SRC1 | tt, 40 fixed seeds | 0.3396 | 0.3396 | 0.3396 | % | <= 1 | 0.3134 to 0.3134 |
| Ratio sigma SNK2/SRC2 | tt, 40 fixed seeds | 0.3566 | 0.3566 | 0.3566 | % | <= 1 | 0.3432 to 0.3432 |
| Ratio sigma SNK3/SNK4 | tt, 40 fixed seeds | 0.2202 | 0.2202 | 0.2202 | % | <= 1 | 0.2446 to 0.2446 |
| Ratio sigma SNK3/SRC1 | tt, 40 fixed seeds | 0.2944 | 0.2944 | 0.2944 | % | <= 1 | 0.3641 to 0.3641 |
| Ratio sigma SNK3/SRC2 | tt, 40 fixed seeds | 0.337 | 0.337 | 0.337 | % | <= 1 | 0.3239 to 0.3239 |
| Ratio sigma SNK4/SRC1 | tt, 40 fixed seeds | 0.3407 | 0.3407 | 0.3407 | % | <= 1 | 0.3288 to 0.3288 |
| Ratio sigma SNK4/SRC2 | tt, 40 fixed seeds | 0.3339 | 0.3339 | 0.3339 | % | <= 1 | 0.3208 to 0.3208 |
| Ratio sigma SRC1/SRC2 | tt, 40 fixed seeds | 0.2811 | 0.2811 | 0.2811 | % | <= 1 | 0.3075 to 0.3075 |

### 4.3 Supply current

Quiescent current excludes the delivered outputs. Power-down current is read from a confirmed
settled operating point.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Schematic, min to max |
|---|---|---|---|---|---|---|---|
| Quiescent current less the delivered outputs | tt | 59.6 | 59.6 | 59.6 | uA | <= 80 | 59.59 to 59.59 |
| Supply current in power-down | ff_hot, 125 C | 41.43 |  | 41.43 | nA | <= 200 | 42.96 to 42.96 |
| Output current in power-down | five corners | 0.002731 | 0.003744 | 0.3694 | nA | <= 10 | 0.002731 to 0.3694 |
| Start-up branch current while running | five corners, grid | 0.01125 | 3.559 | 28.58 | nA | <= 100 | 0.01126 to 28.56 |

### 4.4 Start-up, power-down release and flag timing

Times run from the instant the supply is final or PD is released. Settling is to 1 % of each
output's final value, and the lead is the time from the outputs' entry into 5 % to the first rise of
BGOOD (positive when BGOOD rises later).

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Schematic, min to max |
|---|---|---|---|---|---|---|---|
| Outputs within 1 % after the supply is final | 100 ns ramp | 0.8434 | 0.8434 | 1.082 | us | <= 2 | 0.8139 to 1.064 |
| BGOOD up after the supply is final | 100 ns ramp | 1.617 | 1.773 | 2.192 | us | <= 3 | 1.567 to 2.181 |
| BGOOD after every output is within 5 % | 100 ns ramp | 0.8537 | 1.112 | 1.379 | us | >= 0 | 0.8611 to 1.392 |
| Outputs within 1 % after the supply is final | 10 us ramp | 0 | 0 | 0 | us | <= 2 | 0 to 0 |
| BGOOD up after the supply is final | 10 us ramp | 0 | 0 | 0.2411 | us | <= 3 | 0 to 0.07608 |
| BGOOD up after the supply is final | 100 us ramp | 0 | 0 | 0 | us | <= 3 | 0 to 0 |
| BGOOD after every output is within 5 % | 100 us ramp | 4.851 | 8.309 | 8.309 | us | >= 0 | 4.873 to 8.302 |
| Outputs within 1 % after PD release | release | 0.9902 | 0.9902 | 1.361 | us | <= 2 | 0.9578 to 1.352 |
| BGOOD up after PD release | release | 1.758 | 1.862 | 2.386 | us | <= 3 | 1.71 to 2.314 |
| BGOOD after every output is within 5 % | release | 0.8238 | 1.095 | 1.352 | us | >= 0 | 0.8272 to 1.353 |
| Outputs within 1 %, core off at DC | supply present | 2.576 | 3.001 | 4.863 | us | <= 8 | 2.282 to 4.092 |
| BGOOD up, core off at DC | supply present | 2.976 | 3.772 | 5.937 | us | <= 10 | 2.716 to 5.184 |
| Outputs within 1 %, 40 samples a corner | 100 ns ramp, ss_cold_rlow and ff_hot_rhigh | 0.8656 |  | 1.074 | us | <= 2 | 0.9906 to 1.067 |
| BGOOD up, 40 samples a corner | 100 ns ramp, ss_cold_rlow and ff_hot_rhigh | 1.561 |  | 2.315 | us | <= 3 | 2.094 to 2.272 |
| Highest output above its final | 100 ns, 10 us, 100 us ramps | 0.03614 | 0.5495 | 8.716 | % | <= 50 | 0.02456 to 19.36 |
| Highest output above its final | release and PD pulses | 0 | 0.0351 | 24.2 | % | <= 50 | 0 to 27.73 |
| Outputs within 1 % after a supply collapse | 2 or 20 us to 0 V | 1.007 | 1.292 | 1.646 | us | <= 2 | 1.026 to 1.635 |
| Outputs within 1 % after a dip | 10 us to 1.0 V | 0.2883 | 0.5054 | 0.5838 | us | <= 2 | 0.3946 to 0.5735 |
| Phase margin of the core loop | five corners | 65.35 | 68.15 | 71.32 | deg | >= 45 | 64.41 to 70.86 |

### 4.5 Bias-good flag

The flag levels and the margins of its comparators are listed below. A margin is the mean less
3 sigma of 40 fixed-seed samples, as a share of current.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Schematic, min to max |
|---|---|---|---|---|---|---|---|
| BGOOD while running, share of VDD | five corners | 100 | 100 | 100 | % | >= 90 | 100 to 100 |
| BGOOD in power-down, share of VDD | five corners | 1.34e-07 | 1.848e-07 | 1.847e-06 | % | <= 10 | 1.34e-07 to 1.847e-06 |
| Window low side margin, mean less 3 sigma | 40 samples | 6.695 | 10.26 | 13.92 | % | >= 0 | 9.216 to 16.12 |
| Window high side margin, mean less 3 sigma | 40 samples | 8.16 | 9.572 | 10.57 | % | >= 0 | 8.163 to 10.58 |
| Headroom comparison margin, mean less 3 sigma | 40 samples | 11.86 | 15.39 | 15.66 | % | >= 0 | 11.37 to 15 |

## 5. Model figures

The figures in this section are the model's (model/trobi_model.py), marked as such. The model takes
its parameters from block runs at each corner (core, start-up and bank together, the noise bench on
core and bank, and the flag block alone), never from the whole circuit, and is compared with the
whole circuit at the same corner by the command bench `model` (model/bench.py). Agreement on output
current is the locked row model_agreement (at most 3 %). Start-up and flag times are the model's
first-order predictions beside the whole circuit's figures from the same run, which is the start-up
bench's deck at a 100 ns ramp. The noise figures are from .noise (ngspice has no periodic noise
analysis and its devices are silent in transient). The table is from one CI run, `HOME=$(mktemp -d) bash .ci/run` on a fresh clone of commit bd1ca59 with ../shared beside it (2026-12-25), whose `signoff run signoff/trobi.toml` ended SIGNOFF PASS.

| Corner | Model error, worst output (%) | Settling, model / circuit (us) | BGOOD, model / circuit (us) | k*R1*Ct (us) | TC (ppm/K) | Line (%/V) | Ratio sigma, model (%) | Noise at 1 kHz (pA/rtHz) | R1's share (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.06837 | 1.003 / 0.8434 | 1.336 / 1.773 | 0.6822 | -1428 | 0.03487 | 0.3943 | 9.402 | 0.4382 |
| ss_cold | 0.04352 | 0.8492 / 0.9804 | 1.438 / 2.172 | 0.8833 | -1257 | 0.06037 | 0.485 | 10.3 | 0.2426 |
| ff_hot | 0.04069 | 1.221 / 1.082 | 1.299 / 1.685 | 0.5042 | -1685 | 0.1217 | 0.3226 | 8.576 | 0.8438 |
| ss_cold_rlow | 0.0216 | 0.7129 / 0.8865 | 1.001 / 1.617 | 0.5356 | -1126 | 0.1735 | 0.427 | 12.62 | 0.2188 |
| ff_hot_rhigh | 0.06975 | 1.489 / 1.05 | 1.795 / 2.192 | 0.8251 | -1828 | 0.1264 | 0.369 | 6.938 | 0.9446 |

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

## 6. Consumer compliance

The benches load every output with the consumer that the IP is sized for. A sink drives the input
mirror of a consumer, a pfet_01v8_lvt diode W=40 L=1 on the island's supply. A source drives an
nfet_01v8 diode W=4 L=1 to VSS. With these loads, the least margin of any output's two stacked
devices above VDS,sat(main) + VDS,sat(cascode) is 0.509 V, at ff_hot, 1.62 V (sat bench at 1.62, 1.8 and
1.98 V at every corner, in the CI run of section 4). A consumer whose input sits further from the rail than these diodes must
keep that margin. Every output is a high-impedance current: a consumer must never pull a sink below
its compliance or a source above it, and no output may be left open while its value matters.

## 7. Power-down and start-up sequences

**Start-up.** While the supply rises, SU follows it through a small capacitor. SU turns on the
injector MS1, which lifts the core's node NX, and kicks the bank's rails NG and PCB. A weak keeper
holds SU high until the core's VGS1 is up, when MS3 pulls SU low and the injection ends. BGOOD stays low
while SU is high. Once the window comparator sees the core's two branches in their running ratio, the
timer charges Ct and BGOOD rises about k*R1*Ct later. The start-up rows hold for ramps of 100 ns
(at time steps of 1 and 0.1 ns), 10 us and 100 us, and from the core's off state at DC.

**Power-down.** With PD high, the input buffer turns every block off: the mirror gates and cascode
gates are clamped to VDD, NX, NY and the sink rail to VSS, and the inner nodes of the source units
are pulled to VSS. BGOOD is driven low. The start-up's storage node is precharged to VDD, so that on release it
lifts SU by charge sharing and restarts the core at once.

**Release.** When PD falls, the clamps let go, SU is lifted and the core starts as from a supply
ramp. A PD pulse of 0.1, 1 or 10 us from the running state is followed by a full restart; the
pdpulse rows cover it.

**Supply collapse.** After a collapse to 0 V for 2 or 20 us, or a 10 us dip to 1.0 V, the outputs
recover and BGOOD falls and rises again no earlier than the outputs are within 5 % (brownout rows).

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
layout`). The mirror bank is common-centroid with end dummies, R1 sits between dummies, and the core
mirror is interleaved ABBA. The flag and power-down blocks are not drawn. Sizes are the bounding
boxes of the GDS cells.

| Cell | Width (um) | Height (um) | Area (um^2) |
|---|---|---|---|
| trobi_core | 62.5 | 78.5 | 4911 |
| trobi_startup | 63.3 | 48.6 | 3073 |
| trobi_bank | 294.8 | 114.6 | 33772 |

| trobi_core | trobi_startup | trobi_bank |
|---|---|---|
| ![trobi_core](layout_trobi_core.png) | ![trobi_startup](layout_trobi_startup.png) | ![trobi_bank](layout_trobi_bank.png) |
