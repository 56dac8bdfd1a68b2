# Trobi datasheet

Threshold-referenced bias generator, SKY130 1.8 V devices. This file is the template of
doc/datasheet.md, which doc/datasheet_tables.py writes by filling its tables from sign-off runs.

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
from @run@, in which trobi_core, trobi_startup and trobi_bank are simulated from their extracted
layouts (capacitance only) and trobi_pd and trobi_bgood from their netlists with estimated wire
loads. The last column is the same row on the schematic of every block, from
`make schematic` (`signoff sim signoff/trobi.toml BENCH --corner C --schematic` for every bench and
corner), run on commits 72b46b9 and cfa45d6, whose netlists and benches are the same.

### 4.1 Output current

The output current and its dependence on supply and temperature are listed below.

@output@

### 4.2 Matching

Ratio sigma is the standard deviation of the ratio of two outputs over 40 fixed-seed mismatch samples
at tt (mismatch bench). The model's figures for matching are in section 5.

@matching@

### 4.3 Supply current

Quiescent current excludes the delivered outputs and holds with every output on its consumer: each
open or sleeping output adds its 10 uA (section 6), so that with three or more open it is over the
specification's 80 uA at tt. Power-down current is read from a confirmed settled operating point.

@supply@

### 4.4 Start-up, power-down release and flag timing

Times run from the instant the supply is final or PD is released. Settling is to 1 % of each
output's final value, and the flag lead is the time from the outputs' entry into 5 % to the first rise of
BGOOD (positive when BGOOD rises later).

@timing@

### 4.5 Every starting state

After a supply event (a collapse or a dip) or a PD pulse, the outputs come back within the release
limits, 2 us to 1 % and 3 us to the flag. From a forced core state, with the supply settled, they
come back within the project's 8 us to 1 % and 10 us to the flag. The pulses of 2 ns that the input
buffer filters at the slow corners leave the outputs and BGOOD undisturbed, and count as a flag high
throughout.

@robustness@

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

@consumers@

### 4.7 Bias-good flag

The flag levels and the margins of its comparators are listed below. A margin is the mean less
3 sigma of 40 fixed-seed samples, as a share of current.

@flag@

## 5. Model figures

The figures in this section are the model's (model/trobi_model.py), marked as such. The model takes
its parameters from block runs at each corner (core, start-up and bank together, the noise bench on
core and bank, and the flag block alone), never from the whole circuit, and is compared with the
whole circuit at the same corner by the command bench `model` (model/bench.py). Agreement on output
current is the locked row model_agreement (at most 3 %). Start-up and flag times are the model's
first-order predictions beside the whole circuit's figures from the same run, which is the start-up
bench's deck at a 100 ns ramp. The noise figures are from .noise (ngspice has no periodic noise
analysis and its devices are silent in transient). The table is from @run@.

@model@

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
devices above VDS,sat(main) + VDS,sat(cascode) is @compliance@ (sat bench at 1.62, 1.8 and
1.98 V at every corner, in the CI run of section 4). A sink holds its current within 1 % down to
0.75 V at its pin and a source up to VDD - 0.75 V (compliance row of section 4.6).

A pin may be left open: a clamp on each pin holds its stack in saturation (a sink's pin stops near
0.4 V, a source's just below its cascodes' source), and each output's cascodes have a gate of their
own behind 200 kOhm, so that the other outputs keep running. A consumer switched off and back
moves the other outputs
@sleep@.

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
