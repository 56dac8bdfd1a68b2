# Attempts on rows not met

Each row that stays unmet is tried at least three times before it may stand as out of reach; every
attempt is recorded here with what was changed, the run that judged it and its figure. All runs are
schematic runs of `signoff sim signoff/trobi.toml BENCH --corner C`.

## startup_lead_100u (locked row: flag rise after every output is within 5 %, 100 us ramp, >= 0 us)

Failing case: on a 100 us ramp the window of trobi_bgood opens while the supply is near 1.0 V; the
outputs are then 28 % short because the bank's feed and the sources lack headroom.

1. Canary offset raised from about 50 mV to about 150 mV above the consumer copy (two RC segments).
   startup bench, ff_hot, 10 us ramp: flag lead -0.16 us before and after; no effect (the replica, not the
   canary, was the branch that lost headroom on that ramp).
2. Replica diode and window mirrors made lvt (the replica keeps its current down to about 0.8 V).
   startup bench: the 10 us ramp met at every corner (ff_hot +0.72 us); the 100 us ramp still fails:
   tt -2.61 us, ff_hot -11.82 us, ff_hot_rhigh -9.36 us (ss_cold +2.68, ss_cold_rlow +2.08). The steep
   replica (core not yet final) and the starved canary (headroom) fall together and cancel in one ratio.
3. Two comparisons in the window: the replica against an unstarved canary C2 (rise complete), and a
   headroom canary C1, whose drain sits one lvt VGS above a consumer copy so that it needs more
   supply than the bank's feed, against its twin C3. startup bench, all five corners: every row met;
   startup_lead_100u tt +8.16, ss_cold +5.13, ff_hot +6.00, ss_cold_rlow +5.14, ff_hot_rhigh +6.46 us.
   Met.

## brownout_settle_collapse and brownout_lead_collapse (project rows, DR-8)

Failing case: after a collapse of the supply to 0 V (2 or 20 us, 100 ns edges) BGOOD keeps about
0.5 V of charge and reads high as the supply returns through 0.5 to 1.1 V; and SU, dragged below VSS
by its capacitors during the collapse, returns to only 0.92 V at ss_cold, so the core restarts slowly.

0. As first built (brownout bench): flag lead -1.2 us (tt) to -2.5 us (ss_cold), settle 2.7 us at ss_cold.
1. A latch on SU in trobi_startup (inverter MLN/MLP on SU, current-limited pull-up MLU of 0.8 to 2.4
   uA, which MS3's 8 to 12 uA overpowers once the core runs). brownout bench: settle met at every
   corner (ss_cold 1.28 / 1.34 us); flag lead still -1.0 to -1.2 us at tt, ss_cold, ss_cold_rlow, because
   BGOOD keeps its charge through the collapse.
2. A supply-loss discharge of BGOOD in trobi_bgood (node F, held at VDD - VT on a 0.21 pF capacitor,
   powers an inverter of VDD whose output empties BGOOD while VDD is gone). brownout bench, all five
   corners: every row met (flag lead tt +0.72, ss_cold +1.08, ss_cold_rlow +0.80 us at the worst event).
   Met.

## Flag comparator margins (project rows flag_margin_low, flag_margin_high, flag_margin_headroom)

Failing case: at ss_cold_rlow, one of the 40 fixed-seed samples never raises BGOOD. Each attempt is
judged by `signoff sim signoff/trobi.toml flagmargin --corner C --samples 40`, as mean over sigma
of each pair's margin; 4.5 is wanted at every corner.

0. As first built (window 0.91 to 1.10, pairs of one 16 um^2 PMOS unit and one 20 um^2 NMOS unit):
   low side 2.04 at ss_cold_rlow (8.05 % over 3.94 %), 2.75 at tt; high side 3.74 at ff_hot_rhigh.
   By the samples, the chain behind the pairs (MP2 against MPF 2.1 %, MN1 and replica 2.1 %, C2
   against the PGB diode 0.7 %) has a sigma of 3.4 %, the pairs 2.2 %.
1. Pairs of twice the current on W=3 L=12 PMOS and W=3 L=15 NMOS units, C2 as two W=15 L=12 devices
   in series, comparator NMOS of widths 5.1 and 6.9 um: pair sigma 1.0 %, but the window's centre
   spread by 11 % over the corners; high side 3.74 at ff_hot_rhigh, low side 4.32 at ss_cold_rlow.
2. Every ratio in whole units of one size (half units as two in series), C2 as first built, window
   0.83 to 1.19: every comparison 4.7 or more at all five corners, but flag_us 2.62 us at
   ff_hot_rhigh (startup bench, 100 ns ramp) because of the C2G diode's 420 um^2.
3. NMOS units of W=1 L=15: least mean/sigma 4.81 (low side, ss_cold), flag_us 2.33 us at
   ff_hot_rhigh. Met.

## sat_margin (project row: mains and output-side cascodes of core and bank at least 50 mV above VDS,sat)

Failing case: at ff, 125 C, 1.62 V MP1 and MP2 sat 15 to 22 mV inside triode; at ss_cold_rlow MN3
was 4 mV short. Each attempt is judged by `signoff sim signoff/trobi.toml sat --corner C` (dc bench
before the sat bench existed), at ff_hot and ff_hot_rhigh with vdd = 1.62 and at ss_cold_rlow.

1. MP1C, MP2C and MPFC from W=20 to W=80: MP1 +56 mV at ff_hot, 1.62 V; MN3 -3.5 mV at ss_cold_rlow.
2. MN3 of standard VT: W=40 L=2 raised MNF's current and left MP2C at 15 mV at ss_cold_rlow; W=10
   gave MN3 +66 and MP2C +59 mV there but MP1 +49.8 mV at ff_hot, 1.62 V.
3. MN3 W=12 with cascodes of W=100 (MP2C +49.5 mV at ss_cold_rlow), then of W=90: least margin
   51.6 mV (MP2C, ss_cold_rlow), 62.6 mV at ff_hot_rhigh, 1.62 V (schematic). Met on the schematic.
4. On the extracted core and bank the cascodes lost 7 to 12 mV (MPFC 43.3 mV at ss_cold_rlow),
   because the schematic did not carry the drawn fingers. With nf in the schematic and the feed drawn
   in the core's fingers, MP2C was 46.4 mV; MN3 W=10 then gives 52.0 mV at ss_cold_rlow and 59.4 mV
   at ff_hot_rhigh, 1.62 V, schematic and extracted alike. Met.

## Gate of the start-up stack (startup_settle rows, dcstart rows, startup_branch)

Failing case: with the stack's gates on NX, the reference operating point of the startup bench took a
2.4 uA solution (NX at VDD, PG pulled to NY, PC floating at 0.6 V, stack off) in 3 of 40 samples at
ss_cold, schematic. Each attempt is judged by `signoff sim signoff/trobi.toml startup --corner C
--samples 40 --at tramp=1e-7 --at tmax=1e-9` and the dc and dcstart benches.

1. Gates on NY (low in that solution, so the stack would lift SU): the solution is gone, and the
   branch draws 5 to 62 nA; but the stack's 0.85 pF of gate couples its slowly settling channel into
   NY, and every output creeps by about 1 % over microseconds: settle 2.49 us at ss_cold and 2.96 us
   at ff_hot_rhigh, over the 2 us limit.
2. Gates on VSS, 24 and then 36 devices: 80 and 54 nA at ff, -40 C, 1.98 V; with 36, SU takes about
   3 us to reach the latch from the DC start, and with SU low and the core dead the flag's comparators
   see no current: BGOOD rose before the outputs (dcstart, ff_hot_rhigh, flag lead -3.8 us) and the
   settling took 10.4 us at ss_cold.
3. Gates on NX kept (0.01 to 18 nA at tt, at most 29 nA over the grid; no coupling into the
   reference, because NX sits inside the loop's gain); nodesets for PC, NG, NC, PGB and PCB added to
   the reference operating point: 2 of 40 samples at ss_cold still take the 2.4 uA solution. Every
   row is met at its corners; the ss_cold case stands open in signoff/pending.
