.. ------------------------------------------------------------------------------------------------
.. design_review.rst: findings of every review, with their fixes and runs
.. ------------------------------------------------------------------------------------------------

=====================
Trobi design review
=====================

1. Reviews
==========

Four reviews have been held on Trobi. The first read the plan before any design work (DR-1 to
DR-13), and a second looked at two cases in it again (R2-1, R2-2). The schematic of the whole circuit
as first built was then read device by device and run at more corners and sequences than CI runs
(R3-1 to R3-8), and revision 2 of the plan was read against those findings (R4-1 to R4-4). The
changes made since revision 2 were given, with the specification alone, to a reviewer with no part
in them (R5-n). Each finding is listed below with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it.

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
     - Clipped settle and flag times, unclipped lead, end-state check (measure/trobi_measure.py).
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
       chain's 3.4 %; the replica's steepness keeps the lead (the core is about 2.5 % short at the
       low edge).
     - the rows of R3-2 and the lead rows.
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
