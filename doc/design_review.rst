.. ------------------------------------------------------------------------------------------------
.. design_review.rst: findings of every review, with their fixes and runs
.. ------------------------------------------------------------------------------------------------

=====================
Trobi design review
=====================

1. Reviews
==========

Five reviews have been held on Trobi, and the runs of the repaired circuit raised findings of their
own (R6-1 to R6-4). The first read the plan before any design work (DR-1 to
DR-13), and a second looked at two cases in it again (R2-1, R2-2). The schematic of the whole circuit
as first built was then read device by device and run at more corners and sequences than CI runs
(R3-1 to R3-8), and revision 2 of the plan was read against those findings (R4-1 to R4-4). The
changes made since revision 2 were given, with the specification alone, to a reviewer with no part
in them (R5-1, R5-2). Building the model of errors and noise raised R7-1 to R7-4. The IP as built
was then read and run at more states, sequences and loads than CI runs (R8-1 to R8-11), revision 3
of the plan was read on its later stages (R9-1 to R9-8, of which R9-4 is built here), and the runs
of the rebuilt start-up, power-down buffer and bank raised S4-1 to S4-8. Each finding is
listed below with its failing case, its severity, the fix or the reason for none, and the test or
run that covers it.

Severity is high where a locked row or the function fails at some corner, medium where a margin or
budget of the plan fails, and low otherwise. "Schematic" and "extracted" name the netlist a figure
comes from; core, start-up and bank are extracted in every run of ``signoff/trobi.toml``, power-down
buffer and flag are schematic.

2. Findings
===========

The table holds every finding in the order it was raised.

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - A pfet_01v8 diode consumer leaves a cascoded sink 0.2 to 0.37 V at 1.62 V, below the 0.55 to
       0.7 V it needs.
     - high
     - Consumers are pfet_01v8_lvt diodes W=40 L=1 (benches/fixture.sp); sink units at 0.2 V
       overdrive.
     - ``sat`` bench: ``compliance_v`` of every output at every corner; line rows.
   * - DR-2
     - BGOOD floats high in power-down.
     - high
     - Every high-impedance gate node of trobi_bgood has a power-down clamp; BGOOD is driven low.
     - function_flag_pd, pd_supply.
   * - DR-3
     - The PD net had two drivers.
     - high
     - PD drives only the Schmitt input; trobi_pd makes PDI and PDB.
     - function and pd benches, PD from a kit buffer.
   * - DR-4
     - The core's output stack does not fit at ss_cold_rlow.
     - high
     - MN2 wide, in its own p-well with its body on NY (drawn so in layout/trobi.tcl).
     - ``sat`` bench: ``margin_core_diode_v``, ``margin_core_out_v``; sat_margin row.
   * - DR-5
     - The start-up branch's current cannot be measured.
     - medium
     - trobi_nets carries the start-up's supply as VDDSU.
     - startup_branch row (dc bench, confirmed operating point).
   * - DR-6
     - A dead cascode gate deadlocks the start.
     - high
     - MS2 pulls PC low and MK3 pulls PCB low while SU is high; PC follows PG through MNF.
     - startup and pdrelease decks prebias PG, PC, PGB, PCB to VDD through 1 GOhm.
   * - DR-7
     - A one-sided comparator is high through the whole rise.
     - high
     - Window comparator (replica against canary) and a headroom comparison.
     - startup_lead and pdrelease_lead rows.
   * - DR-8
     - A supply collapse or dip leaves the flag wrong.
     - high
     - Latch on SU; supply-loss discharge of BGOOD.
     - brownout bench, rows brownout_*.
   * - DR-9
     - The start-up pull-up is budgeted at the wrong corner and is too slow.
     - medium
     - Stack budgeted over the whole startup_branch grid; CSU and CSB.
     - startup_branch over its grid; startup and pdrelease rows at the ss corners.
   * - DR-10
     - Start-up figures go negative on slow ramps, and a wrong end state passes.
     - high
     - Clipped settle and flag times, unclipped flag lead, end-state check (measure/trobi_measure.py).
     - tests/test_measure.py cases slow_ramp, flag_bounce, wrong_end.
   * - DR-11
     - The bank cannot settle in its share.
     - high
     - PGB diode of four units at 20 uA; NG and PCB kicked while SU is high.
     - startup_settle rows at ff_hot_rhigh and ss_cold.
   * - DR-12
     - Core headroom lost on a slow ramp lets the flag rise early.
     - high
     - Replica of MN1 against a canary; headroom canary.
     - startup_lead_10u, startup_lead_100u.
   * - DR-13
     - CI does not fit on two cores.
     - medium
     - Short decks, saved vectors only, 40-sample transients on the 100 ns ramp alone.
     - CI time recorded in README.
   * - R2-1
     - A short power-down leaves the start-up's storage node empty.
     - high
     - MPRE charges SB in power-down.
     - pdpulse_* rows (pulses of 0.1, 1 and 10 us).
   * - R2-2
     - A flag lead taken from the last rise hides an early false flag.
     - high
     - flag_lead_us takes the first rise after the event.
     - test case early_flag; brownout and 100 us rows.
   * - R3-1
     - The start-up stack was wired with its pins out of order, so SU had no DC pull-up: with the
       core forced off, supply present and PD low, the circuit stayed at zero current at every
       corner; settled branch current 175 to 352 nA at the hot corners.
     - high
     - Series stack of 12 pfet_01v8_lvt W=0.42 L=20, VDD to SB, gates on NX: full drive with the
       core off, cut once NX rises. Settled branch current 0.01 to 29 nA over the grid.
     - dcstart_settle, dcstart_flag, dcstart_lead (core and SU held off by .ic, no uic);
       startup_branch and pd_supply read from confirmed operating points (dc and pd benches quit
       without a figure when the confirmation fails); trobi_startup.toml's own row.
   * - R3-2
     - The flag never rises on one sample of 40 at ss_cold_rlow (low side 2.0 sigma).
     - high
     - Window 0.83 to 1.19 of the running ratio, comparator pairs of whole units (see R4-1).
     - flag_margin_low, flag_margin_high, flag_margin_headroom (statistic 3sigma, 40 samples, tt,
       ss_cold_rlow, ff_hot_rhigh); startup_settle_mismatch, startup_flag_mismatch,
       startup_lead_mismatch (40 samples, 100 ns ramp, ss_cold_rlow and ff_hot_rhigh).
   * - R3-3
     - The printed comparator margins came from the diode units, not from the comparing pairs.
     - medium
     - benches/flagmargin.sp holds CA, CB and CH at mid-supply and reads each pair's currents; the
       estimates are gone from the dc and mismatch benches.
     - the margin rows of R3-2.
   * - R3-4
     - MP1 and MP2 15 to 22 mV into triode at ff, 125 C, 1.62 V; MN3 4 mV short at ss_cold_rlow;
       PGB diode cascodes 4 mV into triode at ff_hot.
     - medium
     - Cascodes MP1C, MP2C, MPFC widened to W=90; MN3 of standard VT (W=12 L=2), which lifts PC at
       the cold corners. Diode-side cascodes are held by the error of their mirror (R4-2).
     - sat_margin (every main and output-side cascode of core and bank, at 1.62, 1.8 and 1.98 V at
       every corner) and mirror_error; ``sat`` bench finds each device by its connections, so it
       reads the extracted blocks too.
   * - R3-5
     - The start kick drove the sources to 12 to 14 times their final current.
     - medium
     - The PGB kick (MK2) is removed; MK1 and MK3 stay.
     - startup_overshoot, pdrelease_overshoot, brownout_overshoot (at most 50 %).
   * - R3-6
     - The no-start fault was tried at one step and one event.
     - medium
     - Two more [[fault]] entries on the same patch.
     - faults no_startup, no_startup_fine, no_startup_release.
   * - R3-7
     - CI hid part of signoff's report.
     - low
     - The Makefile prints every configuration's output whole.
     - CI log.
   * - R3-8
     - A reference operating point on the zero-current state was read as a start-up failure.
     - medium
     - post.py refuses a final below 5 uA as an unconfirmed operating point.
     - test case low_final.
   * - R4-1
     - Larger comparator devices alone cannot give 4.5 sigma: the chain (MP2 against MPF, MN1
       against the replica, C2 against the PGB diode) carries 3.4 % at ss_cold_rlow.
     - high
     - Window widened to 0.83 to 1.19, wider than the 0.87 to 1.13 first proposed, because of the
       chain's 3.4 %; the replica's steepness still holds the flag back until the outputs are
       final (the core is about 2.5 % short at the low edge).
     - the rows of R3-2 and the flag_lead rows.
   * - R4-2
     - A cascoded diode cannot keep 50 mV on both devices at ff, 125 C.
     - medium
     - The 50 mV rule holds on mains and output-side cascodes; diode-side cascodes are held by
       their mirror's error.
     - sat_margin, mirror_error.
   * - R4-3
     - Forty-sample transients of every start-up deck would break the CI time.
     - medium
     - Mismatch transients run the 100 ns ramp at the 1 ns step only.
     - CI time in README.
   * - R4-4
     - A no-start copy that patches only the SPICE file starts on the extracted netlist.
     - high
     - tests/faults/no_startup.patch removes MS1 and MS2 from ip/trobi_startup.spice and from
       draw_startup alike; its build remakes the layout, and LVS still matches in the copy.
     - faults no_startup, no_startup_fine, no_startup_release.
   * - R5-1
     - Without the PGB kick the source rail slews on the feed's current alone, then settles with a
       time constant of about 185 ns at ff_hot_rhigh (16 pF on 87 uS), about 1.1 us in all; the
       plan's aims of 1.0 us to settle and 2.3 us to the flag are missed there, and the flag, whose
       canary and timer hang on PGB, keeps 0.59 us to its limit.
     - medium
     - The kick is not brought back: a pull towards a replica of PGB's running level needs a bias
       that does not exist before the core runs, and feed units switched by SU add current only
       while SU is high, about the first 0.2 us. The timer capacitor went from 2.7 to 2.0 pF
       instead, and the timer's current sources shrank (R6-2), which also lightened PGB. The
       settling aim stays missed at ff_hot_rhigh (1.36 us after release, extracted, CI run); the
       2 us limit holds with 0.64 us to spare, and the flag's 3 us with 0.61 us (2.39 us after
       release at ss_cold, where R1 and Ct are both high); the least flag lead is 0.44 us.
     - pdrelease and startup rows at ff_hot_rhigh; startup_*_mismatch at ff_hot_rhigh; the
       crossing runs of section 3.
   * - R5-2
     - MPFC's margin is MP2C's less NC - NX; at ss_cold_rlow and 1.62 V that was estimated at about
       42 mV, under the 50 mV rule, and it was not clear that the margin bench held MPFC.
     - medium
     - MPFC is a role of the ``sat`` bench and is judged by sat_margin at every corner and supply.
       After the drawn fingers were carried into the schematic and MN3 went to W=10, the least
       margin at ss_cold_rlow, 1.62 V is MP2C's 51.7 mV and MPFC's is 56.1 mV (extracted).
       RNC stays at 0.62 R1, which the bank's NMOS mains need at ff_hot.
     - sat_margin.
   * - R6-1
     - With the stack's gates on NX, the start-up decks' reference operating point takes a 2.4 uA
       solution (NX at VDD, PG pulled to NY, PC floating, stack off) in 2 to 3 of 40 samples at
       ss_cold and 2 of 40 at ss_cold_rlow on the schematic, while the transient settles at the
       running state.
     - medium
     - Closed with R8-1: the start-up no longer senses NX, and its detector fires whenever MN1's
       current is short, which it is in the 2.4 uA state (MN1 at picoamps). Forced into that state
       the circuit starts within 2.69 us at every corner, and the reference operating point of the
       start-up decks is the running state in 40 of 40 samples at each corner the mismatch rows
       run. post.py still refuses a reference that is not the running state.
     - startup_*_mismatch rows (40 samples at ss_cold_rlow and ff_hot_rhigh in CI); forced rows;
       post.py test case low_final.
   * - R6-2
     - The flag timer's current sources ran out of headroom as Ct neared VDD after the flag, which
       pulled PGB by 1 mV: sources 1.1 % low for 2 us (dc bench, tt, 125 C, 1.62 V).
     - medium
     - MT1/MT2 of W=3.75 L=3, a sixteenth of the gate area. Steering their current away at the trip
       was tried and rejected (1.7 % dip at the trip).
     - dc bench's confirmed operating point at every point of the iout_range grid; startup_settle
       rows.
   * - R6-3
     - The layout draws MP1, MP2, MN2 and the cascodes in fingers while the schematic wrote single
       devices; the kit's models bin by finger width, so the extracted cascodes had 7 to 12 mV less
       margin (MPFC 43 mV at ss_cold_rlow, 1.62 V), and the feed was drawn unlike the mirror it
       copies.
     - medium
     - nf in the schematic as drawn; MPF and MPFC drawn in the core mirror's fingers; MN3 W=10.
     - sat_margin on the extracted blocks; LVS of trobi_core and trobi_bank.
   * - R6-4
     - The saturation bench first probed core devices at bank paths, because extracted blocks name
       their devices X0, X1 and on in each block.
     - low
     - Each device is keyed by its full instance path.
     - tests/test_sat.py.
   * - R7-1
     - The model's first start-up time integrated the injector's charge up to the running NX, where
       the injector is in weak inversion: 31 us at ss_cold_rlow and 37 us at ss_cold against 0.89
       and 0.98 us in the whole circuit (model bench, 100 ns ramp).
     - low
     - The injector brings NX only to V_NX - VGS1, where MN2 carries its running current with NY
       still low and the loop takes over; the integral ends there (1.0 us at tt, model bench).
     - tests/test_model.py (test_startup_time); model bench at every corner.
   * - R7-2
     - The model's flag time omits the start-up's release of SU and the window logic, so it falls
       0.4 to 0.7 us short of the whole circuit (model bench, every corner, CI run).
     - low
     - None: the flag rows are judged on the transistors; the model's flag time is printed beside
       the circuit's and marked as a model figure in doc/datasheet.md.
     - model bench, every corner (model_flag_us beside whole_flag_us).
   * - R7-3
     - The kit's res_high_po cards carry isnoisy=0, which this ngspice ignores, so R1 makes thermal
       noise in .noise; an ngspice that honoured it would make R1 silent.
     - low
     - The model prints R1's share of SNK1's noise power at 1 kHz (0.44 % at tt, model bench), so
       a silent resistor shows as zero; the output noise is MOS flicker noise first.
     - model bench (model_r1_share_pct); measure/noise_share.py refuses a record without R1's
       segments.
   * - R7-4
     - The transistors' mismatch draws of the model hold threshold mismatch only; the cascodes'
       share and the kit's other mismatch terms are left out.
     - low
     - None: the model's worst ratio sigma (0.394 % at tt, snk1/src1) sits above the 40-sample
       bench's worst (0.357 %, snk2/src2), so the omission does not flatter the figure.
     - model bench (model_ratio_sigma_pct); mismatch bench; doc/records/ratio_yield.md.
   * - R8-1
     - The start-up read "running" from NX, which leakage holds at VDD with PC high while the core
       carries no current: from NX = PC = VDD, NY = SU = 0 the outputs sat at 4 pA after 200 us at
       ss_cold; a 20 us dip to 0.8 V left SNK1 at 4.5 uA 4 us after the return; a 5 ns PD pulse left
       the outputs near 2.3 uA for 3.5 to 5 us.
     - high
     - The start-up is cut off by MN1's current alone: MS3, a tenth of MN1 on NY, pulls the detector
       node D against a pull-up of twelve long PMOS with gates on VSS; D is coupled to VDD and
       precharged in power-down, so every ramp, dip and release starts the core. The power-down
       buffer stretches any pulse to a whole power-down. Every forced state settles within 2.69 us
       (limit 8), every dip within 1.10 us, every pulse of 2 to 50 ns within 1.50 us (schematic,
       five corners).
     - forced_settle, forced_flag, forced_lead; dip_settle, dip_flag, dip_lead, dip_overshoot;
       pdglitch_settle, pdglitch_flag, pdglitch_lead, pdglitch_overshoot (every corner).
   * - R8-2
     - A consumer that lets go of its pin moves every other output: SNK1's path opened for 1 us
       moved SNK2 by -31 % and +24 % and the sources by 9 % (sleep bench, tt, schematic).
     - high
     - A clamp on each pin holds its main saturated while the pin is open (sinks: nfet_01v8 W=8
       L=0.15 from VDD, gate NC; sources: pfet_01v8_lvt W=32 L=1 to VSS, gate PCB), and each
       output's cascodes sit on a gate of their own behind 200 kOhm, with its own power-down clamp.
       Worst 1.55 % (ff_hot_rhigh, SNK1's path opened; sleep bench, schematic).
     - ``sleep_others`` at every corner: SNK1 and SRC1, path and supply switched.
   * - R8-6
     - No bench showed an output's compliance or output resistance; the README's pin ranges came
       from no run.
     - medium
     - A compliance bench ramps each pin from VSS to VDD with the other outputs on their consumers.
       Each output needs at most 0.65 V (sinks) and 0.70 V (sources, ff_hot) to stay within 1 %;
       0.75 V is stated. Output resistance 57 MOhm and more.
     - ``compliance`` at every corner; ``output_resistance`` printed.
   * - R8-11 (supply rejection)
     - Supply rejection had no figure.
     - low
     - An AC bench moves the IP's supply alone: -34.8 dB at 1 kHz, -18.1 dB at 1 MHz and -8.2 dB at
       10 MHz at worst, (dI/I)/(dV/V), ff_hot_rhigh, SRC1. The source clamps' capacitance from the
       pin to their n-well and gate, and the filters on the sources' cascode gates, cost up to 7 dB
       at 10 MHz against the bank without them; 1 kHz and 1 MHz are unchanged.
     - ``psrr_1k``, ``psrr_1m`` and ``psrr_10m`` printed at every corner.
   * - R8-11 (the others)
     - PC at 0.113 V at ss_cold_rlow with MPFC in weak inversion; the bank's centroid is one 272 um
       row; CX covered part of the cascode row; RNC had no dummies; wire resistance is not
       extracted; multi-finger devices carried single-finger junction areas; BGOOD stays near
       0.9 V for about a microsecond after the supply falls to 0.5 V.
     - low
     - CX now clears the cascode row, RNC sits between dummies, and every multi-finger device carries
       its drawn junction areas. Left as they are, each with its reason: PC keeps every saturation
       row (sat bench); the one-row centroid cancels a linear gradient, and the ratio sigma rows
       hold; wire resistance moves the worst output by -0.7 to -1.2 % at ss_cold, inside the
       accuracy rows, and is listed in the README; BGOOD's slow fall at 0.5 V is where the flag has
       no meaning (S4-7).
     - sat_margin, mirror_error, ratio rows; layout/latchup.py; LVS.
   * - R8-3, R8-4, R8-5, R8-7
     - The model agrees with the transistors by construction; its supply coefficient is six times
       low; the saturation, mirror-error and compliance figures and several model formulas have no
       known-answer test; the datasheet drops missing samples and the open R6-1 state.
     - high (R8-3), medium
     - Open: they are the next stage's work (the model from separate block runs, its second fault,
       the tests and the datasheet's counts) and stand in signoff/pending.
     - signoff/pending (model_from_blocks, model_fault_slip, measure_known_answers,
       datasheet_sample_counts).
   * - R8-8
     - The bank's feed MPF was one device of four fingers on one diffusion against MP1's four
       single-finger units; with the drawn diffusion lengths the kit's stress terms give
       I(MPF)/I(MP1) = 0.863 at tt.
     - high
     - MPF and MPFC are drawn as four MP1 and four MP1C units between dummies by the core's own
       unit procedure. layout/stress.py reads each mirror device's drawn sa and sb from the GDS and
       runs the mains with them: every ratio is 1.00000 at the five corners (on the old layout the
       same run gives 0.863 at tt).
     - mirror_stress (stress bench, every corner).
   * - R8-9
     - Most guard rings were tied to nothing; diffusion sat 16 to 38 um from a wired tap.
     - high
     - Every ring and tap is wired to its rail. layout/latchup.py measures, on the flattened GDS, the
       distance from every diffusion to a tap of the right kind on its rail, and fails above 15 um
       or on a tap it cannot trace: 3.07 um (core), 1.63 um (start-up), 7.38 um (bank).
     - ``make layout`` (run by CI before sign-off); tests/test_latchup.py.
   * - R8-10
     - The drawn blocks have no boundary, pins on the edge or LEF, so they cannot be placed.
     - medium
     - Open: the assembly of the drawn IP is not built; it stands in signoff/pending.
     - signoff/pending (trobi_assembly).
   * - R9-4
     - A detector threshold set on the output current cannot fit the pull-up's spread over corners.
     - high
     - The threshold is set on MN1's current: ten times the pull-up's 26 nA (ss_cold) to 80 nA (ff,
       -40 C, 1.98 V), so 0.26 to 0.8 uA on MN1, above the 2 pA to 10 nA of any off state and below
       half the least running current. The settled start-up branch draws 25.0 to 78.2 nA (dc bench
       grid, schematic; limit 100).
     - startup_branch; forced, dip and pdglitch rows.
   * - S4-1
     - With the new full-swing SU, MK1 followed SU onto NG: 165.9 % overshoot after a 100 ns ramp at
       ff_hot_rhigh, 87.5 % at ff_hot (startup bench, schematic).
     - high
     - MK1's gate on SUK, one MK1 twin and one sink-unit density above VSS (MKF, MKD1, MKD2, MKN), so
       the kick ends near NG's running level: at most 2.0 % (startup bench, five corners and ff,
       -40 C, 1.98 V).
     - startup_overshoot, pdrelease_overshoot.
   * - S4-2
     - PD pulses of 2 to 20 ns left the rails half discharged (overshoot up to 155 % at ss_cold), and
       the 0.5 ns edges of PDI and PDB cut the cascodes off at once, so a 1 ns spike of up to 101 %
       came out of the pins at the start of every power-down (pdrelease bench, 2 ns, ff_hot_rhigh).
     - high
     - A stretcher in trobi_pd, read through a slow Schmitt trigger, gives the blocks 76 to 157 ns
       of power-down after a 5 ns pulse (or none, where the input buffer filters the pulse); the
       source switches are at L=4. Overshoot at most 1.8 % for every pulse width on the bank of
       that time (pdrelease bench, five corners); with the bank's filtered gates see S4-6.
     - pdglitch_overshoot, pdrelease_overshoot.
   * - S4-3
     - MK3 pulled PCB from near VDD to VSS within 10 ns on a supply return: sources 61 % over their
       final after a 2 us collapse at ss_cold (brownout bench, schematic).
     - high
     - MK3 at W=0.42 L=2: 0.12 %.
     - brownout_overshoot.
   * - S4-4
     - With the core at zero current and SU held low, BGOOD rose to VDD at ff_hot with every output at
       12 nA: the window's nodes float and the lvt loads' leakage opened it (deadflag bench).
     - high
     - The flag block's own dead-core detector (Z: eight long PMOS against a tenth-size MN1 copy)
       holds CA low through MZA while MN1's current is short: BGOOD below 0.001 % of VDD.
     - dead_bgood, dead_iout (every corner); fault no_dead_detector.
   * - S4-5
     - A PD pulse of 2 ns is filtered by the input buffer at ss_cold and ss_cold_rlow, so the flag
       never drops and the flag-lead figure read -4 us (the run's length).
     - low
     - The flag lead now counts a flag that stays high from t_begin as rising at t_begin, so that outputs
       outside 5 % under a high flag still give a negative flag lead (tests/test_measure.py).
     - pdglitch_lead; test_lead_with_the_flag_high_throughout.
   * - S4-6
     - With each output's cascodes behind a filter, power-down clamped NC and PCB alone, so a PD
       pulse of 5 to 10 ns left the outputs on while their diodes were cut: 73 % over final at
       ff_hot_rhigh (pdrelease bench, schematic).
     - high
     - The bank takes PDB, and each filtered gate has its own power-down clamp beside its diode's;
       the NC clamps are slow (W=0.42, L=2): at most 14 % at the five corners and ff, -40 C, 1.98 V.
       Filter capacitors were dropped, because they slowed the release to 1.82 us at ff_hot_rhigh.
     - pdglitch_overshoot, pdrelease_overshoot, sleep_others.
   * - S4-7
     - A 20 us dip to exactly 0.5 V leaves BGOOD charged at about 0.8 V, above the dipped supply, for
       about 4 us at ss_cold and ss_cold_rlow, while the outputs are off: neither the flag's logic nor
       its supply-loss discharge works well at 0.5 V. Dips to 0.52 V and above, and to 0 V, clear it
       (brownout bench, schematic).
     - low
     - None: 0.5 V is the supply below which the measurement gives BGOOD no meaning, and a consumer
       on the same supply cannot read it there. Listed in the README's known limitations.
     - brownout bench at vlow = 0.5, 0.52, 0.55 (outside CI).
   * - S4-8
     - On the extracted bank a consumer switched back onto its pin moved its neighbour: SNK2 dipped
       to 30 nA for 2.7 ns when SNK1's consumer returned, through 14 fF between the two pin tracks,
       and SRC2 likewise through 6 fF (sleep bench, extracted, ff_hot_rhigh: 99 %; schematic
       1.55 %). Filter capacitors on the cascode gates did not help (99 %).
     - high
     - Grounded met2 shields between the sink pins' tracks and between the source pins' tracks: 2.78
       to 3.80 % at the five corners (extracted), and 4.09 and 4.86 % with SNK2's or SRC2's consumer
       asleep at ff_hot_rhigh (outside CI), still over 2 %. Open: the remaining coupling is not
       found yet, and sleep_others stands in signoff/pending with its extracted figure.
     - sleep_others (extracted, every corner).
   * - DS-1
     - Datasheet and README wider than the runs: open pins' current, best output as worst,
       release limits on forced states, sleep under 2 %.
     - low
     - Conditions stated; the generators take each unbounded row's worst output.
     - tests/test_doc_tables.py.

3. Runs at the crossings
========================

Each block's shortest benches were run once outside CI at three crossings that the specification's
ranges allow and the five corners do not hold: fast process at 125 C with the supply at 1.62 V, fast
and cold (-40 C) at 1.98 V, and slow at 125 C and 1.98 V, all with the resistors of the named corner.
The runs are schematic runs of the final netlists, ``signoff sim signoff/trobi.toml BENCH --corner C
--schematic --samples 0`` with the ``--at`` values named. Every row held, so no row was added for
them; the fast and cold case at 1.98 V, which overshot by 54 to 55 % before the start-up was
rebuilt, now overshoots by 0.19 % on a 100 ns ramp. The table gives the worst figure of each bench
over its cases (settle, flag and flag lead in us, overshoot in %).

.. list-table::
   :header-rows: 1
   :widths: 26 25 25 24

   * - Bench and its ``--at`` values
     - ff_hot at vdd=1.62
     - ff_hot at temp=-40 (1.98 V)
     - ss_cold at temp=125, vdd=1.98
   * - startup, tramp=1e-7, tmax=1e-9
     - settle 1.29, flag 1.82, flag lead 0.81, overshoot 0.14
     - settle 0.78, flag 1.47, flag lead 0.85, overshoot 0.19
     - settle 1.33, flag 2.43, flag lead 1.39, overshoot 0.14
   * - pdrelease, tpulse=0, 2n, 5n, 10n, 20n
     - settle 1.51, flag 2.06, flag lead 0.80, overshoot 1.5
     - settle 0.79, flag 1.52, flag lead 0.85, overshoot 14.0
     - settle 1.48, flag 2.61, flag lead 1.39, overshoot 2.4
   * - dcstart
     - settle 1.26, flag 1.72, flag lead 0.72
     - settle 0.69, flag 1.36, flag lead 0.80
     - settle 1.27, flag 2.35, flag lead 1.34
   * - brownout, tdown=2e-5, vlow=0, 0.7, 0.8
     - settle 1.26, flag 1.79, flag lead 0.19
     - settle 0.75, flag 1.37, flag lead 0.62
     - settle 1.27, flag 2.32, flag lead 0.63
   * - forced, every NX, PC, PG state
     - settle 2.30, flag 2.73, flag lead 0.62
     - settle 1.75, flag 2.35, flag lead 0.59
     - settle 2.51, flag 3.55, flag lead 1.05
   * - deadflag
     - BGOOD 0.000 % of VDD, outputs 12 nA
     - BGOOD 0.000 %, outputs 6 pA
     - BGOOD 0.000 %, outputs 0.7 nA
   * - sleep, SNK1 and SRC1, both switches
     - others 1.37 %
     - others 0.81 %
     - others 1.92 %
   * - pd
     - 41.2 nA from the supply
     - 4.9 nA
     - 6.4 nA

4. Saturation margins and mirror errors
=======================================

The ``sat`` bench reads every main device and output-side cascode of core and bank at the whole
circuit's confirmed operating point (``signoff sim signoff/trobi.toml sat --corner C``, extracted
core and bank). The table gives the least margin over those devices, the largest error of the three
mirrors behind a diode-side cascode, and the core's two stack margins and the outputs' least
compliance, at each corner and supply.

.. list-table::
   :header-rows: 1
   :widths: 18 10 16 14 14 14 14

   * - Corner
     - Supply
     - Least VDS - VDS,sat
     - Mirror error
     - Core diode side
     - Core output side
     - Output compliance
   * - tt
     - 1.62 V
     - 120.0 mV
     - 0.02 %
     - 0.40 V
     - 0.38 V
     - 0.55 V
   * - ss_cold
     - 1.62 V
     - 108.5 mV
     - 0.05 %
     - 0.17 V
     - 0.30 V
     - 0.59 V
   * - ss_cold_rlow
     - 1.62 V
     - 51.7 mV (MP2C)
     - 0.06 %
     - 0.12 V
     - 0.24 V
     - 0.52 V
   * - ff_hot
     - 1.62 V
     - 59.9 mV (MP1)
     - 0.28 %
     - 0.69 V
     - 0.47 V
     - 0.51 V
   * - ff_hot
     - 1.98 V
     - 99.4 mV
     - 0.40 %
     - 1.05 V
     - 0.84 V
     - 0.87 V
   * - ff_hot_rhigh
     - 1.62 V
     - 59.3 mV (MP1)
     - 0.36 %
     - 0.76 V
     - 0.55 V
     - 0.60 V
   * - ff_hot_rhigh
     - 1.98 V
     - 97.2 mV
     - 0.50 %
     - 1.12 V
     - 0.91 V
     - 0.96 V

5. Changes from the plan
========================

Revision 2 of the plan was built with these changes, each for a reason found in simulation. The
first one is the architecture's own and went to the review of section 2 (R5-1); the others are sizes.

- The start-up kicks NG and PCB only. The PGB kick drove the sources to 15 times their final
  current (R3-5).
- The start-up stack's gates sit on NX (R3-1 allowed NX or NY): full drive with the core off, 0.01
  to 29 nA once it runs.
- The core's and feed's cascodes are pfet_01v8 W=90 L=0.5 in eight fingers, and MN3 is nfet_01v8
  W=10 L=2 on NY (R3-4).
- MP1, MP2 and MPF are drawn as four fingers of W=10 and MN2 as four of W=10; the schematic carries
  the same nf, because the kit's models bin by finger width.
- The flag's window is 0.83 to 1.19 of the running ratio, wider than the 0.87 to 1.13 of R4-1, and
  its timer capacitor is 2.0 pF.

6. Planted faults
=================

Each fault is a patch that signoff applies to a copy of the project, whose first lines say that it
is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Fault
     - Slip
     - Must fail
   * - no_startup, no_startup_fine, no_startup_release
     - MS1 and MS2 removed from ip/trobi_startup.spice and from draw_startup alike
       (tests/faults/no_startup.patch); LVS of the copy still matches
     - startup_settle_100n, startup_settle_100n_fine, pdrelease_settle_fine (signoff/trobi.toml)
   * - bank_swap
     - SNK3's second unit drawn onto SNK2 in layout/trobi.tcl (tests/faults/bank_swap.patch)
     - LVS of trobi_bank (signoff/trobi_bank.toml)
   * - start_sense_on_pc
     - The start-up's cut-off sense (its NY port, MS3's gate) wired to the cascode gate PC in
       ip/trobi_nets.spice (tests/faults/start_sense_on_pc.patch); no block changes, and the model's
       block runs wire the blocks themselves, so only the whole circuit sees it
     - model_agreement (signoff/trobi.toml)
   * - no_dead_detector
     - MZA, through which the flag block's dead-core detector holds CA low, removed from
       ip/trobi_bgood.spice (tests/faults/no_dead_detector.patch); the flag block is not drawn
     - dead_bgood (signoff/trobi.toml)
   * - logic
     - none: the IP has no synthesised logic (its power-down buffer and flag gates are transistor
       circuits inside the analog blocks), so there is nothing to plant in
     - none
