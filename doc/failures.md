# Design failures met on the way

Each note: what failed, the cause, the fix. Figures are from schematic runs of the named bench and
corner (`signoff sim signoff/trobi.toml BENCH --corner C`, or a block's own scratch deck where said).

## Core
- **Cascode bias starved the mirror after a slow ramp (ff_hot, 100 us ramp, startup bench).** The core
  stuck at 2.3 uA with NX at the rail and PG pulled down to NY through MN2. Cause: PC came from a PMOS
  diode fed by MN3 on NY; with NY low, PC floated up with VDD and the cascode MP1C throttled the mirror.
  Fix: PC follows PG through the NMOS follower MNF (PC = PG - VGS), so the cascodes open whenever PG is
  low.
- **Low-voltage cascode left no window at ff_hot.** With MP1/MP2 at W/L = 40, VSG fell to 0.29 V at
  ff_hot and MP1 sat at VSD = VSDsat - 14 mV at ss_cold (dc bench margins). Fix: W/L = 20 (VSG 0.36 V at
  ff_hot) and the follower's VGS set so that both MP1 and MP1C keep positive margins at all corners.
- **Cascodes leaked in power-down (scratch deck, ff_hot).** An lvt pair MP2/MP2C leaked 115 nA from VDD
  into NX's clamp. Fix: cascodes of standard VT (11 pA for the same width).
- **MP1 and MP2 in triode at ff, 125 C, 1.62 V (dc bench, ff_hot at vdd = 1.62: MP1 22 mV below
  VDS,sat).** Cause: VSD(MP1) = VSG(MP1) + VGS(MNF) - VSG(MP1C), and every term is smallest there.
  Fix: MP1C, MP2C and MPFC widened from W=20 to W=90, which lowers VSG(MP1C) by about 75 mV (MP1 at
  +59 mV, sat bench, ff_hot_rhigh at vdd = 1.62).
- **MN3 at the edge of saturation at ss_cold_rlow (sat bench: -3.5 mV with W=90 cascodes).** Cause:
  PC = VDD - VSG(MP1) - VGS(MNF) is 0.09 V there. An lvt MNF would lift PC but would take MP1's
  margin at ff_hot with it. Fix: MN3 of standard VT (W=10 L=2) on NY, which runs MNF at a lower
  current when cold and lifts PC to about 0.16 V (MN3 at +59 mV, MP2C at +52 mV).
- **Cascode margins 7 to 12 mV lower on the extracted core and bank than on the schematic (sat bench,
  ss_cold_rlow at vdd = 1.62: MPFC 43 mV).** Cause: the layout draws MP1/MP2 as fingers of W=10 and
  the cascodes as fingers of W=11.25 or 18, while the schematic wrote them as single devices, and the
  kit's models bin by finger width. Fix: nf on every fingered device of the schematic (MP1, MP2, MPF
  nf=4; MP1C, MP2C, MPFC nf=8; MN2 nf=4), and MPF and MPFC drawn in the core mirror's own fingers.

## Start-up
- **Start-up branch over its limit while running (dc bench, ff_hot: 136 nA).** Cause: the lvt precharge
  device MPRE leaked into SB and through MS3. Fix: MPRE of standard VT (7 nA in all).
- **Storage switch leaked in power-down (scratch deck, ff_hot: 9 nA).** Fix: MSW of high VT.
- **Injector clamped PG and the start never finished (pdrelease bench, ss_cold).** Cause: MS1, made
  strong (W/L 8) to speed the start, pulled PG down to about 0.13 V; NY cannot rise above PG through MN2,
  so MS3 never cut SU. Fix: MS1 became a follower that lifts NX (MN2's gate) instead of pulling PG.
- **Slow charge sharing on release (pdrelease bench, ss_cold: settle 1.99 us, flag 3.28 us).** Cause:
  a 300 fF storage capacitor lifted SU to only 0.49 VDD, through a weak switch, so MS1 and the kicks
  barely conducted. Fix: 1 pF storage capacitor, stronger switch, lvt follower MS1 (settle 1.22 us,
  flag 2.42 us).
- **PGB over-kicked (pdrelease bench, ss_cold).** Cause: MK2 pulled PGB to VSS while PCB stayed high,
  so the PGB diode's cascode was nearly off and PGB stayed at VSS for 0.3 us after the kick. Fix: MK3
  pulls PCB down with PGB.

- **No DC pull-up on SU.** The stack's device lines had their pins in the wrong order (the kit's MOS
  pins are d g s b), so each device hung from its node to VSS. With the core's nodes forced off, the
  supply present and PD low, the circuit stayed at zero current at every corner; running, the branch
  drew 175 to 352 nA settled at the hot corners, which a 5 us transient read as 16 nA. Fix: a series
  stack from VDD to SB with its gates on NX, full drive with the core off and 0.01 to 29 nA running
  (dc bench, confirmed operating point, startup_branch grid); the dcstart bench starts the core from
  that off state at every corner.
- **Sources at 15 times their final after a 100 ns ramp (startup bench, tt: overshoot 1428 %).**
  Cause: MK2 pulled PGB to VSS while SU was high. A weak MK2 (W=0.42, L=8 or 16) no longer sped the
  start. Fix: MK2 removed; overshoot at most 24 % (pdrelease bench, ff_hot_rhigh, 0.1 us pulse) and
  settling at most 1.46 us (ff_hot_rhigh).

- **Stack gated on NY: outputs creep by 1 % over microseconds (startup bench, ss_cold and
  ff_hot_rhigh: settle 2.5 to 3.0 us).** Cause: the stack's gate capacitance couples its slowly
  settling channel into NY, the reference node itself. Fix: gates back on NX, inside the loop's gain
  (doc/attempts.md).

- **Start-up read "running" from NX while the core carried no current (forced bench, ss_cold, nx=1
  pc=1: outputs at 4 pA after 20 us; brownout bench, dip to 0.8 V: 4.5 uA 4 us after the return).**
  Cause: the stack that set SU was gated by NX, which leakage holds at VDD with PC high and the
  cascodes cut. Fix: the detector compares a tenth-size copy of MN1 (MS3 on NY) against a pull-up of
  twelve long PMOS with gates on VSS, so that SU depends on MN1's current alone (every forced state
  settles within 2.7 us at the five corners).
- **NG kick drove the sinks to 2.6 times their final (startup bench, 100 ns ramp, ff_hot_rhigh:
  overshoot 165.9 %; ff_hot 87.5 %).** Cause: MK1 followed the new full-swing SU, so NG rose to
  SU - VT, 0.79 V against its running 0.64 V. Fix: MK1's gate on SUK, one MK1 twin and one sink-unit
  density above VSS, so that the kick ends near NG's running level (overshoot at most 2 %, startup
  bench at the five corners and ff, -40 C, 1.98 V).
- **Sources at 1.6 times their final during a supply return (brownout bench, collapse to 0 V for
  2 us, ss_cold: overshoot 61 %).** Cause: MK3 (W=2, L=0.5) pulled PCB from near VDD to VSS within
  about 10 ns while PGB was already near its running level, and the source cascodes' channel charge
  came out of the pins. Fix: MK3 at W=0.42, L=2 (overshoot 0.12 %).

## Power-down
- **Input buffer leaked 0.83 uA in power-down (scratch deck, ff_hot).** Cause: lvt PMOS in the Schmitt
  trigger. Fix: logic devices as in the kit's cells (pfet_01v8_hvt).
- **Clamps to VDD leaked into their rails while running (about 200 nA each at ff_hot, reported by the
  flag block's characterisation).** Cause: lvt clamps. Fix: standard-VT clamps.
- **A VSS clamp on a PMOS-diode rail is a short.** The plan clamped PC and PCB to VSS; their
  generators are PMOS diodes, which would then conduct tens of uA. Fix: PC and PCB clamp to VDD; the
  dead-cascode start of DR-6 is covered by MS2 (PC) and MK3 (PCB).

- **Short PD pulses left the rails half discharged (pdrelease bench, pulses of 2 to 20 ns: overshoot
  up to 155 % at ss_cold and 114 % at ff_hot_rhigh).** Cause: a pulse of a few ns clamped NC and PC
  part of the way, and the start-up's kicks on release then met a bank that was still partly running.
  Fix: a stretcher (SB, XSBP, the XSBN stack and XSBC) gives the blocks a power-down of 23 to 40 ns
  at least, after which every release is a whole restart (76 to 157 ns after a 5 ns pulse once the
  Schmitt trigger below was added).
- **A runt PD pulse half powered the circuit down (pdrelease bench, 2 ns pulse, ss_cold_rlow, with
  the bank's filtered gates: flag lead -0.06 us).** Cause: SB rose to only 0.98 V, so the plain
  inverter after it gave a 40 ns runt on PDB that opened the PMOS clamps alone, and the sources fell
  22 % under a high flag. Fix: a slow Schmitt trigger from SB to PDB, so that a pulse gives no
  power-down or a whole one (no runt in the pulses run: 1, 2, 3 and 5 ns at the five corners, and
  2 to 50 ns in CI).
- **A 1 ns spike at the start of every power-down (pdrelease bench, 2 ns pulse: overshoot 101 % at
  ff_hot_rhigh, 70 % at ff_hot).** Cause: PDI and PDB had edges of 0.5 ns, so the source switches and
  the NC clamp cut the cascodes off at once and their channel charge came out of the pins. Slower
  clamps on PCB and NC alone made the 5 ns pulses worse (42 % at ss_cold), because the rails were then
  left further from their power-down state. Fix: the stretcher's inverters at L=1 (edges of a few ns)
  and the source switches at L=4 (overshoot at most 1.8 %, pdrelease bench at the five corners).

## Bank
- **Sources leaked 11.7 nA each in power-down at ff_hot (limit 10 nA; pd bench).** Cause: lvt PMOS
  mains at VSG = 0. Fix: power-down pull-downs on each source unit's inner node (0.07 nA).
- **PGB diode cascode in triode at ff_hot; NMOS mains 0.07 V above VDS,sat at ff_hot; feed leaked
  215 nA in power-down** (bank scratch decks). Fixes: cascode W=20 L=1; RNC raised to 104 squares; a
  standard-VT feed cascode with PC clamped to VDD.
- **Standard-VT cascodes on the PMOS units (tried, rejected).** They pulled PCB to 0.1 V at ss_cold and
  the sources came out 1.2 to 3.2 times too large.
- **A consumer that let go of its pin moved the other outputs by up to 31 % (sleep bench, tt, SNK1's
  path opened for 1 us: SNK2 -31 % and +24 %, the sources 9 %).** Cause: the open sink's stack fell
  into triode and its gate charge moved NG and NC, which recover in about 150 ns, and the pin's
  step kicked the shared NC through the cascodes' Cgd, a spike of a few ns on every other sink.
  Fix: a clamp on each pin that holds its main saturated, and a 200 kOhm filter on each output's
  cascode gate. Worst 1.55 % over both switches, a sink and a source, five corners (schematic,
  after the filter capacitors were dropped, see below).
- **Clamps that did not hold (sleep bench).** An lvt clamp on the shared NC without filters: 13 to
  16 % spikes at tt. Sink clamps on each output's filtered gate: the clamp's own charge sagged it
  and the pin fell to 0.17 V (5.8 %). A sink clamp stopping the pin at 0.33 V (W=8 L=0.3): the main
  near triode, 2.4 % at ff_hot_rhigh. No source clamps: 72 % at ff_hot_rhigh. Standard-VT source
  clamps let the pin pass PX at ss_cold (4.4 %), and short lvt ones conduct at 125 C inside the
  consumer's range (the source then needs 0.85 V below VDD at ff_hot, compliance bench).
- **0.82 pF on every cascode gate filter slowed the start (startup bench, 100 ns ramp, ff_hot_rhigh:
  settle 2.02 us).** Cause: NC's feed and PCB's 1 uA generator charge the filters at every start.
  Fix: 0.2 pF on the sinks' gates and none on the sources' (1.44 us, against 1.38 us without the
  filters).
- **The 0.2 pF on the sink gates still slowed the release (pdrelease bench, ff_hot_rhigh: settle
  1.82 us, flag 2.73 us, with the stretched power-down).** Fix: no filter capacitors; the cascodes'
  own gate capacitance sets the filters (settle 1.59 us; sleep_others 1.55 % at ff_hot_rhigh).
- **Filtered cascode gates left the outputs on while their diodes were cut (pdrelease bench, PD pulses
  of 5 and 10 ns: 73 % at ff_hot_rhigh, 56 % at ff_hot).** Cause: power-down clamped NC and PCB, and
  the outputs' gates followed through 200 kOhm. Tried without effect: filters of a quarter of the
  resistance (sleep_others then 2.3 %), bypass switches across the filters on PDI, the PCB clamps
  on a local inverted PDI, and no clamps on NC and PCB at all (57 to 90 %). Fix: the bank takes PDB,
  and each filtered gate has its own power-down clamp beside its diode's, the NC clamps slow (W=0.42,
  L=2) so that the cascodes' channel charge leaves over several ns (at most 14 %, five corners and
  ff, -40 C, 1.98 V).
- **Pin tracks coupled the outputs on the drawn bank (sleep bench, extracted, ff_hot_rhigh: 99 %,
  against 1.55 % on the schematic).** Cause: the SNK and SRC pin tracks run the bank's length side
  by side (14 fF from SNK1 to SNK2, 6 fF from SRC1 to SRC2), so a pin switched with a 1 ns edge
  dipped its neighbour for 2 to 3 ns. Fix: grounded met2 shields between the pin tracks (2.78 to
  3.80 %); the rest is still over the 2 % row and stands in signoff/pending.

## Flag
- **BGOOD high with the core dead (deadflag bench, ff_hot: BGOOD at VDD with every output at 12 nA).**
  Cause: with the core at zero current and SU held low, every comparator node of the window floats,
  and at 125 C the lvt loads' leakage opened the window and charged CT. Fix: the block's own
  dead-core detector (Z, eight long PMOS against a tenth-size MN1 copy) holds CA low through MZA
  while MN1's current is short (BGOOD below 0.001 % of VDD at the five corners).
- **Replica in another model width bin.** A single W=2.5 L=2 replica ran 5 to 22 % below a quarter of
  MN1 over corners. Fix: four MN1-size devices in series, window centred on the measured ratio.
- **Window closed at ff_hot.** An lvt clamp on a comparator node leaked 85 nA against a 50 nA margin.
  Fix: standard-VT clamps and logic.
- **Flag before the outputs on a 10 us ramp (startup bench, ff_hot: flag lead -0.16 us).** Cause: the
  replica's diode (standard VT, VSG near 1 V) lost headroom together with the canary, the ratio stayed
  near 1 and the window opened with the outputs 30 to 50 % low. Fix: the replica's diode and the
  window's mirror devices are lvt (flag lead +0.72 us).
- **Flag before the outputs on a 100 us ramp (startup bench; tt -2.6 us, ff_hot -11.8 us,
  ff_hot_rhigh -9.4 us).** Cause: the steep replica (core not yet final) and the starved canary
  (headroom) fall together and cancel in one ratio; below 1.2 V the outputs' shortfall comes from the
  bank's feed, so an unstarved canary follows them within 1 % and cannot close the window either.
  Fix: two comparisons, the second with a canary offset by one lvt VGS (doc/attempts.md).
- **Headroom canary offset diode with its body on VSS** grew when cold and left the canary at 0.76 of
  its twin at ss_cold_rlow, 1.62 V (window shut at the operating point). Fix: W=4 L=8, body on its
  source (own p-well in layout).
- **False flag after a supply collapse (brownout bench; tt, ss_cold, ss_cold_rlow: flag lead -1.0 to
  -2.5 us).** Cause: BGOOD keeps about 0.5 V through a collapse (clamped one junction above the dead
  supply) and reads high as the supply returns; SU, dragged below VSS by its capacitors and clamped,
  returned to only 0.92 V and the core restarted late (settle 2.7 us at ss_cold). Fix: a latch on SU
  and a supply-loss discharge of BGOOD (doc/attempts.md).

- **Flag never rose on one sample of 40 (startup bench, ss_cold_rlow, 40 fixed-seed samples).** Cause:
  the window of 0.91 to 1.10 had 2.0 sigma of mismatch margin on its low side. The chain behind the
  comparison (MP2 against MPF, MN1 against the replica) has a sigma of 3.4 % of current at
  ss_cold_rlow, and the pairs added 2.2 %. The margins printed by the dc and mismatch benches came
  from diode units, not from the pairs, and did not show it. Fix: a bench on the pairs themselves
  (benches/flagmargin.sp), pairs of twice the current and area, and a window of 0.83 to 1.19. The
  least mean/sigma is now 4.8 (flagmargin bench, ss_cold, 40 samples).
- **Window thresholds that moved with the corner (flagmargin bench, tt, ss_cold_rlow, ff_hot_rhigh).**
  Comparator devices of widths 5.1 and 6.9 um against diode units of 3 um spread the window's centre by
  11 % over the corners (4 % before). Cause: the continuous models scale the corner shift of Vth
  with W and L. Fix: every ratio is made of whole units of one size, a half unit being two units in
  series.
- **Flag late after a wider C2 diode (startup bench, ff_hot_rhigh, 100 ns ramp: flag_us 2.62 us).**
  Cause: 420 um^2 of NMOS gate on C2G at 0.84 uA trailed C2 as the source kick decayed, and CA
  opened at 1.57 us. Fix: NMOS units of W=1 L=15 (210 um^2 on C2G), flag_us 2.33 us.

- **Flag 2.84 us after the supply in the worst of 40 samples at ff_hot_rhigh (startup bench, 100 ns
  ramp), 2.77 us after release at the nominal corner.** Cause: without the PGB kick the source rail
  settles on the feed's current alone, and the window opens about 1.6 us after release there, before a
  timer of about 1.1 us (R1 and Ct both high, 125 C). Fix: Ct from 2.7 to 2.0 pF.
- **Sources 1.1 % low for about 2 us after the flag (dc bench, tt, 125 C, 1.62 V: the reference
  operating point was refused).** Cause: the timer's current sources MT1/MT2 (two W=15 L=12 devices on
  PGB) kept charging Ct after the flag and ran out of headroom as Ct neared VDD; the change of their
  3 pF of gate charge pulled PGB by 1 mV. Steering their current to VSS at the trip was tried and
  made it worse (the switch-over left their drain floating for a few ns: sources 1.7 % low at the
  trip, settle 2.48 us at ss_cold). Fix: MT1/MT2 of W=3.75 L=3, a sixteenth of the gate area; the
  flag then rises 0.2 us earlier and the least flag lead is 0.44 us (brownout bench, dip to 1.0 V,
  ss_cold_rlow).

- **Headroom canary offset of W=8 closed the window only 17 mV above the outputs' 5 % point (100 us
  ramp, ss_cold, probe copies).** Cause: the wider diode drops a lower VGS at the same current, so
  the offset was too small. Fix: W=4 L=8, which closes the window 0.05 to 0.12 V above that point
  (whole circuit).
- **Timer delay 0.745 to 1.34 us over the corners with the detector MD at W/L = 0.5 (simulated at
  the five corners).** Cause: at four times the present current density MD tripped nearer VGS1 and
  cancelled less of R1's temperature coefficient. Fix: W/L = 2, a sixteenth of MN1's density, so
  that MD trips n*Vt*ln16 below VGS1 (0.77 to 1.31 us; the corners' R*C spread is left).

## Benches and measurement
- **Ammeters read 1.4 % off with every node settled (pdrelease bench, ff_hot_rhigh, 1 ns step).**
  Cause: trapezoidal integration rang on the consumers' large diode nodes. Fix: Gear integration for
  every run (`[spice] options` in signoff/trobi.toml); the 1 ns and 0.1 ns runs now agree.
- **Nodeset on a net that does not exist (ngspice warns and ignores it).** The start-up node is
  `xdut.su` (a trobi_nets net), not `xdut.xsu.su`. Fixed in benches/nodesets.sp; a stale PC nodeset
  also let 3 of 40 bank mismatch samples settle in the off state until it was updated.
- **final.raw refused as garbled** when a deck's save list began with a vector also written to
  final.raw (ngspice writes it twice). The decks save v(vddi) first.

- **Core devices probed at bank paths (sat bench on the extracted blocks).** The first device finder
  keyed each device by its name in its block, and extracted core and bank both name devices X0, X1
  and on, so core devices were probed inside the bank. Fix: each device is keyed by its full instance
  path.

- **Reference operating point in a 2.4 uA solution (startup bench, ss_cold, schematic: 3 of 40
  samples).** Cause: nodesets on PG, NY and SU alone left the solver that solution. Fix: PC, NG, NC,
  PGB and PCB guessed too in benches/nodesets.sp (2 of 40 samples).

- **A DC sweep of a pin took gmin stepping at every point (compliance bench, ss_cold and ff_hot:
  about 30 s a pin, 4.5 min a corner).** Newton from the previous point does not converge there
  even with 2000 iterations, and tf crashed ngspice. Fix: the pin is ramped over 100 us in a
  transient (its capacitance draws under 2 pA), and the output resistance comes from an AC run at
  the consumer's voltage (about 10 s a corner).
- **A flag that never dropped read as a failed flag lead (pdrelease bench, 2 ns pulse filtered by
  the input buffer at ss_cold: flag lead -4 us, the run's length).** Cause: the flag lead took the
  first BGOOD rise after t_begin, and there was none. Fix: a flag high throughout from t_begin counts
  as rising at t_begin, so that outputs outside 5 % under a high flag still give a negative figure
  (tests/test_measure.py).
- **`make run` failed on a fresh build (no build/layout/trobi_core.gds).** Cause: its run is
  extracted, and the target did not build the layout. Fix: `run` depends on `layout`.

## Layout
- **Two PMOS gates floating in the first bank layout (`signoff run signoff/trobi_bank.toml --only
  drc,lvs`).** LVS found the last source unit's main and the feed MPF each with a gate net of its own.
  Cause: layout/trobi.tcl sized each met2 track over the x of the columns it recorded, and for gate
  tracks it recorded the source column, half a gate length left of the gate's via, so the rightmost
  via landed past the track's end. Fix: gate tracks record the gate's own x.
- **Feed cascode through the NMOS rows after its widening to W=90 (`signoff run
  signoff/trobi_bank.toml`: 57 DRC items, VDD shorted to VSS, PG, NG and NC through the substrate).**
  Cause: MPFC was drawn as one finger 90 um tall, centred on the cascode row, so its diffusion and
  n-well ran down across the NMOS units. Fix: five fingers of 18 um that fit the cascode row, their
  sources joined to MPF's drain on a short met2 stub where the source tracks have ended.
- **R1's dummies left open in the first core layout (`signoff run signoff/trobi_core.toml`, lvs: 3
  resistors and four single-ended nets).** Cause: the li tie from each dummy's end to its guard ring
  stopped 1 um short, because the ring lies l/2 + 2.73 um from the segment's centre. Fix: the tie
  reaches l/2 + 2.7 um.
- **Via2 of CX's bottom plate under the MIM layer (Magic capm.8/via2.4), and the met3 landing of
  the top plate's NX via below minimum area (m3.6, 0.16 um2).** Fix: the VSS via2 sits on the bottom
  plate's right edge, clear of capm, and the NX landing is 0.8 x 0.8 um.
- **Core bench never started (`signoff sim signoff/trobi_core.toml core --schematic`, tt: 6 pA).**
  A 2 uA bench current into NX drove NX above VDD, MN2 pulled PG down to NY and PC floated at VDD
  with MN3 off, so both cascodes stayed shut. Fix: the bench copies the start-up's MS1 (lifts NX) and
  MS2 (pulls PC down) with SU driven by a source, as trobi_startup does.
- **MPFC 88 um wide instead of 90 (`signoff run signoff/trobi_bank.toml`, lvs).** Cause: Tcl's
  integer division of 90 by 8 fingers. Fix: the finger width is computed in floating point.
- **Bank feed about 14 % weak on silicon as the kit models it (R8-8; `signoff sim signoff/trobi.toml
  stress`, layout as of 57652ea: MPF/MP1 0.863 at tt, 0.833 at ss_cold, 0.886 at ff_hot).** Cause:
  MPF was four fingers on one diffusion while MP1 is four single-finger units, so its inner fingers
  carried sa and sb of 2.6 to 7.2 um against MP1's 0.29 um. No run saw it, because the schematic and
  Magic's extraction leave sa = sb = 0. Fix: MPF and MPFC drawn from MP1's and MP1C's units by one
  procedure, between dummies; the stress bench reads every finger's sa and sb from the GDS (all
  ratios 1.0000 at five corners).
- **Rings tied to nothing: cascodes, dummies, R1, the start-up stack, RNC and MNF (R8-9).** Cause:
  only a device whose source is a rail had its ring joined to that column; Magic's latch-up rule
  counts any contacted tap. The first cut of layout/latchup.py missed RNC's rings too, because it
  read nets hierarchically and a ring that touches nothing stays a net of its own device cell.
  Fix: a tie from each ring's corner to its rail track, li joins along the stack and the resistor
  rings, and latchup.py reads the layout flat and fails on any tap without a labelled net.
- **Bank's source switches drawn at L=0.5 after the schematic moved them to L=4 (ae82378).** Found
  reading layout/trobi.tcl against ip/trobi_bank.spice while drawing the pin clamps. Fix: the
  switches are drawn at L=4, at a pitch taken from their ring.
- **PGB diode cascodes on NC (`signoff run signoff/trobi_bank.toml --only drc,lvs`: PCB lacks 4
  pfet_01v8_lvt gates).** Cause: one table of cascode gates served both rows, and PGB names an NMOS
  feed unit on NC as well as a PMOS diode unit on PCB. Fix: a gate table for each row.
- **Sink clamps' gate pads 0.13 um from their columns (same run, m1.2 at each KSNK).** Cause: at
  L=0.15 the columns' met1 reaches the diffusion edge right under the gate contact, whose pad is
  tall and narrow. Fix: gate pads of gates under 0.5 um are drawn wide and flat.

## Model
- **Start-up time 31 us at ss_cold_rlow and 37 us at ss_cold against 0.89 and 0.98 us in the whole
  circuit (model bench, 100 ns ramp).** Cause: the injector's charge was integrated up to the
  running NX, where the injector, a follower from VDD with its source near 1 V, is in weak
  inversion and its current falls to nanoamperes. Fix: the integral ends at V_NX - VGS1, where MN2
  reaches its running VGS with NY still low and the loop takes over (0.69 to 1.45 us over the five
  corners on the schematic, against 0.81 to 1.06 us in the whole circuit).
- **The start_sense_on_pc fault went uncaught in a CI run of 6f4dd8d.** At ss_cold and one other
  corner the faulted circuit's output ended at about -37 pA, and the model bench, which took its
  error against the transistors' figure, refused that value and gave no figure instead of a miss.
  Fix: the error is taken against the model's figure, so an output that is off reads 100 %, and the
  whole circuit's currents are compared even when it has no running reference (CI run of bd1ca59:
  faults 4 of 4).
