* trobi_bgood: bias-good flag. Two current comparisons, both needed to open a window, then a timer.
*
* Replica MR1-4, a quarter of the core's MN1 on NY, carries a quarter of MP2's current (MN1 sinks
* what MP2 sources once NX has settled). Three canaries copy the bank's PMOS source unit on PGB/PCB:
*   C2 (MC/MCC, an eighth of a 10 uA output) drains into an NMOS diode with no offset: it has the
*      headroom of a source output and follows the bank's PGB/NG state, not its own drain;
*   C1 (MH/MHC, a sixteenth) drains into a consumer copy raised by one lvt VGS (MHO over MHD): it
*      loses its current at a higher supply than the bank's feed or any output does;
*   C3 (MU/MUC), C1's unstarved twin, drains into the comparator node CH.
* 1. Rise complete, node CA and CB: replica against C2, 0.83 < I(MR)/I(C2) / 1.83 < 1.19, where
*    1.83 is the running ratio (1.80 to 1.86 over the five corners and tt at -40/125 C and
*    1.62/1.98 V). The window is this wide for mismatch: the chain behind it (MP2 against MPF, MN1
*    against the replica) alone has a sigma of 2.6 to 3.4 % of current, so a window of 0.91 to 1.10
*    left one of 40 samples with the flag dead at ss_cold_rlow. The replica's steepness keeps the
*    lead: at the low edge the core is still about 2.5 % short.
*    During a rise NY is short of its final value and MR, steep in NY, is far below C2 (DR-7); with
*    MP2 out of headroom NX falls and the same happens (DR-12).
* 2. Headroom, node CH: C1 against C3; CH is low (window may open) while I(C1) > 0.85 I(C3).
* WO = CA and not CB and not CH. One comparison could not tell "core not final" (replica low) from
* "headroom lost" (canary low): on a 100 us ramp at ff_hot, at VDD = 0.99 V, the replica carried
* 75 % of its final current and a starved quarter-scale canary 69 %, the ratio sat inside the window
* and the flag rose 11.8 us before the outputs were within 5 % (simulated). Probes on that ramp also
* showed that the outputs' shortfall below 1.2 V came from the bank's feed (sinks and sources
* alike), so an unstarved canary followed the outputs within 1 % and its ratio to the replica stayed
* inside the window from 0.96 V up; only a canary that needs more supply than the feed closes it.
* Comparison: MR's current goes into the PMOS diode RP (3.5 units), C2's into the NMOS diode C2G
* (4 units), C1's into MHD. CA: two RP units against 3.5 C2G units; CB: two RP units against 5 C2G
* units; CH: C3 against 1.175 of MHD (XMNH). A half unit is two units in series, so that every ratio
* is made of one device size and tracks over the corners.
* Timer: while WO is high, MT1/MT2 (PGB, about I/8) charge CT; the detector MD, an nfet_01v8_lvt
* at a sixteenth of MN1's current density, trips about 0.1 V below VGS1, so the delay is about
* CT*0.85*VGS1/(I/8) = 6.8*R1*CT, an R1*CT time. The low density cancels R1's
* temperature coefficient: the trip falls further below VGS1 when hot.
* Reset: SU or PDI pulls CA low and CB, CH high (closes the window), which discharges CT and holds
* DET high; BGOOD = NOR(SU, RST, DET) also takes SU directly, and the SU-gated PMOS sits at the top
* of the pull-up stack, so BGOOD cannot follow VDD up on a ramp while SU rises with VDD (DR-8).
* Power-down (PDI high, PDB low; PGB and PCB at VDD, NY at VSS, SU low from the other blocks): MR,
* the canaries, MT1/MT2, MDL are off; RP is clamped to VDD, C2G, HG, HD to VSS, CA to VSS, CB and CH
* to VDD, CT to VSS, DET to VDD, and BGOOD is driven low (DR-2). Logic is static CMOS.
*
* Ports: VDD VSS PDI PDB SU NY PGB PCB BGOOD
*   PDI, PDB  power-down, buffered, and its complement (trobi_pd)
*   SU        start-up active (trobi_startup): high while the core is not running
*   NY        core's VGS1 (MN1 gate);  PGB, PCB  bank's source-rail gate and cascode gate
*   BGOOD     flag out, CMOS, drives a kit logic input
* Currents at tt, running: MR 2.27 uA, C2 1.24, C1 and C3 0.65 each, CA 1.30, CB 1.30, detector
* load 0.25; the quiescent figure of the whole IP is 59.6 uA (CI run, dc bench, tt).
* Margins on the pairs themselves, mean over sigma of 40 fixed-seed samples
* (`signoff sim signoff/trobi.toml flagmargin --corner C --samples 40`, five corners): CA 4.8
* (ss_cold) to 8.1, CB 5.2 (ss_cold) to 7.7, CH 6.3 (ss_cold) to 9.4.
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W+0.29) for one finger (kit default diffusion).

.subckt trobi_bgood VDD VSS PDI PDB SU NY PGB PCB BGOOD

* --- Replica and canaries -------------------------------------------------------------------------
* Replica: four MN1 devices (W=10 L=2) in series, about a quarter of MN1's current at its VGS. A
* single W=2.5 L=2 sits in another W bin and gave 0.78 to 0.95 of a quarter over the corners
* (simulated at the five corners, VDS = 1 V); the stack gives 0.89 to 0.92, steady enough for a
* +/-10 % window, and its 80 um^2 cut the replica's sigma to about 1.4 %. It adds 80 um^2 of gate to
* NY.
XMR1  RP  NY  NR1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2  NR1 NY  NR2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR3  NR2 NY  NR3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR4  NR3 NY  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Replica load: PMOS diode of 3.5 units (the half unit is XMRD4 over XMRD5), 0.65 uA a unit,
* W=3 L=12 (36 um^2, W/L as before at a higher density, for a lower gm/I). RP carries nine such
* devices (324 um^2); units of 80 um^2 once took 1 us to settle RP and delayed the window.
* lvt, so that the replica keeps its current down to a supply of about 0.8 V: with
* pfet_01v8 (VSG near 1 V) the replica lost headroom on a 10 us ramp at ff_hot just as the canary
* did, the ratio stayed near 1 and the window opened with the outputs 30 to 50 % low. The window's
* mirror devices MPA/MPB are of the same kind.
XMRD1 RP  RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRD2 RP  RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRD3 RP  RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRD4 RPH RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRD5 RP  RP  RPH VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* C2, unstarved canary: the bank's PMOS unit at an eighth of both widths (main W=7.5 L=12, cascode
* W=5 L=1), 1.25 uA. An eighth rather than a quarter keeps the block near 6 uA with C1 and C3 added;
* the replica/C2 ratio held within 1.80 to 1.86 over the corners (simulated), as centred as the
* quarter-scale canary's 0.89 to 0.93.
XMC   CM  PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=12 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMCC  C2G PCB CM  VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* C2's load: NMOS diode of 4 units, 0.31 uA each, W=1 L=15. No offset: C2's drain sits one diode
* VGS up, about where the consumers hold the outputs. Units of W=2 L=15 matched a little better but
* put 420 um^2 on C2G, which then trailed C2 after the source kick and raised flag_us at
* ff_hot_rhigh from 2.33 to 2.62 us (startup bench, 100 ns ramp).
XMCD1 C2G C2G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCD2 C2G C2G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCD3 C2G C2G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCD4 C2G C2G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C1, headroom canary: the PMOS unit at a sixteenth of both widths, 0.65 uA at tt, to stay within
* the current budget. Over 20 fixed-seed mismatch samples at ss_cold_rlow, 1.62 V, I(C1)/I(C3) stood
* 0.117 to 0.157 above CH's threshold (0.137 without mismatch).
XMH   HM  PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=12 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XMHC  HD  PCB HM  VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* Offset: an lvt diode with its body on its source (own p-well, like the core's MN2), 0.43 V at
* ff_hot_rhigh to 0.59 V at ss_cold_rlow, about VGS1: it follows the drop the bank's feed needs
* (RNC's 0.62*VGS1 over an NMOS diode). Sized on the 100 us ramp at the five corners (probe copies):
* W=2 L=8 with its body on VSS grew when cold and left C1 at 0.76 of C3 at ss_cold_rlow, 1.62 V; W=8
* closed the window only 17 mV above the outputs' 5 % point at ss_cold; W=4 closes it 0.05 to 0.12 V
* above that point (whole circuit) and leaves C1 at 0.967 of C3 at ss_cold_rlow, 1.62 V.
XMHO  HD  HD  HG  HG  sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Consumer copy: W/L = 0.25 at 0.625 uA is the consumer's density (nfet_01v8 W=4 L=1 at 10 uA).
XMHD  HG  HG  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* C3: C1's twin (same W, L, bins), unstarved: its drain is CH, near VSS whenever the test passes.
XMU   UM  PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=12 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XMUC  CH  PCB UM  VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* CH pull-down: 1.175 of MHD (W 2.35 against 2, same L and bin), so CH is low while I(C1) is above
* 0.85 of I(C3). C1's current falls gradually as its cascode and then its main leave saturation,
* about 0.07 of ratio per 50 mV of supply, so 0.85 rather than 0.9 keeps 0.12 V between the close
* point and 1.62 V at ss_cold_rlow.
XMNH  CH  HG  VSS VSS sky130_fd_pr__nfet_01v8 w=2.35 l=8 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28

* --- Window comparator (rise complete) ------------------------------------------------------------
* Low side (CA): two RP units against 3.5 C2G units (XMNA4 over XMNA5 is the half): high while
* I(MR)/I(C2) > 1.53, 0.83 of the running 1.83.
XMPA  CA  RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPA2 CA  RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA  CA  C2G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA2 CA  C2G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA3 CA  C2G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA4 CA  C2G NAH VSS sky130_fd_pr__nfet_01v8 w=1 l=15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA5 NAH C2G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* High side (CB): two RP units against 5 C2G units: low while the ratio is below 2.19, 1.19 of the
* running 1.83.
XMPB  CB  RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB2 CB  RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB  CB  C2G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB2 CB  C2G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB3 CB  C2G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB4 CB  C2G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB5 CB  C2G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- Reset logic (static CMOS, nfet_01v8 and pfet_01v8 at L=0.5) ---------------------------------
* No lvt in logic or clamps: a pfet_01v8_lvt W=0.42 L=0.5 leaks 85 nA off at ff_hot (pfet_01v8: 11
* pA), which tipped CB's 50 nA balance and would take the whole power-down share (simulated).
* SUP = NOR(SU, PDI): low while the core is not running or in power-down.  CL = not SUP.
XG1P1 G1M SU  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1P2 SUP PDI G1M VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1N1 SUP SU  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1N2 SUP PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2P  CL  SUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG2N  CL  SUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Comparator reset and power-down clamps: CA to VSS, CB and CH to VDD (window closed). Each
* overpowers a 1.3 uA comparator side by well over an order of magnitude.
XKA   CA  CL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB   CB  SUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKH   CH  SUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Power-down clamps of the diode gates (they float once NY and PGB are off).
XKRP  RP  PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKCG  C2G PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKHG  HG  PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKHD  HD  PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NA = not CA.  WO = NOR(NA, CB, CH): window open.  RST = not WO.
XG3P  NA  CA  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG3N  NA  CA  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG4P1 G4M NA  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG4P2 G4N CB  G4M VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG4N1 WO  NA  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG4N2 WO  CB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG4P3 WO  CH  G4N VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG4N3 WO  CH  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG5P  RST WO  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG5N  RST WO  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- Timer ----------------------------------------------------------------------------------------
* Charge current: two small PMOS in series on PGB, about I/8; it flows into MTR while RST is high.
* Small gate area on purpose: two W=15 L=12 devices ran out of headroom as CT neared VDD after the
* flag, and the change of their 3 pF of gate charge pulled PGB by 1 mV and the sources 1.1 % low
* for about 2 us (dc bench, tt, 125 C, 1.62 V); W=3.75 L=3 has a sixteenth of that area.
XMT1  T1  PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=3 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XMT2  CT  PGB T1  VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=3 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* Ct: kit MIM, about 2.0 pF: the flag rises 1.77 us after a 100 ns ramp at tt and at most 2.39 us
* after a release (startup and pdrelease benches, CI run).
XCT   CT  VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=32
* Discharge while RST is high: sinks the 1.25 uA with VGS = VDD and empties CT in tens of ns.
XMTR  CT  RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Detector: nfet_01v8_lvt at MN1's length, W/L = 2 against its load of I/40 (a twentieth-width PMOS
* unit on PGB): a sixteenth of MN1's density (I/5 per W/L), so it trips n*Vt*ln16 (80 to 120 mV)
* below VGS1, further when hot. That cancels R1's TC in the delay; the corners' R*C spread is left
* (simulated at the five corners; W/L = 0.5 gave 0.745 to 1.34 us, W/L = 2 gives 0.77 to 1.31 us).
XMD   DET CT  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDL  DET PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=12 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* DET held high while the window is closed (and in power-down, where MDL is off).
XKD   DET WO  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- Output: BGOOD = NOR(SU, RST, DET) -----------------------------------------------------------
* SU's PMOS at the top of the stack: with SU rising with VDD it has VSG = 0 from the first volts.
* Sized to drive a kit inverter plus 20 fF in a few ns at 1.62 V cold.
XOP1  O1  SU  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOP2  O2  RST O1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOP3  BGOOD DET O2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON1  BGOOD SU  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XON2  BGOOD RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XON3  BGOOD DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Supply-loss discharge of BGOOD. In a supply collapse BGOOD keeps its charge: the output PMOS drains
* clamp it one junction above the dead VDD (0.52 V after 20 us at ss_cold), and on the return it
* counts as high until SU passes an NMOS threshold, at VDD near 1.1 V. F is charged to VDD - VT by the
* lvt diode MFD and held on CF; no p+ diffusion sits on F outside MFP's own n-well, so F keeps its
* charge when VDD is gone (1.05 V at ss_cold, 1.25 V at ff_hot after 20 us; simulated). MFP/MFN are an
* inverter of VDD powered from F: with the supply up, G is at VSS (MFP sees VSG = F - VDD < 0); once
* VDD falls below F - VT(MFP), G goes to F and MDIS empties BGOOD during the 100 ns fall and holds it
* low until MFN pulls G down again at VDD near 0.8 V on the return, by which time nothing drives BGOOD
* up (BGOOD stayed below 0.04 V through the return at ss_cold, tt and ff_hot; simulated).
* MFD: lvt for a high F; L=2 to keep its off leakage (VGS = 0 in a collapse) from draining CF when hot.
XMFD  VDD   VDD  F    VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CF: kit MIM, 0.21 pF (simulated), some 20 times G's load, so that G reaches nearly F.
XCF   F     VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* MFP: lvt so that it turns on hard from F near 1 V at ss_cold (at VSG = 1.05 V, ss, -40 C: 2.4 uA;
* a pfet_01v8 of the same size gives 55 nA; simulated). Body on F, its own n-well, so F has no
* junction to VDD. Off by F - VDD = -VT(MFD) while running and in power-down.
XMFP  G     VDD  F    F   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MFN: holds G at VSS whenever VDD is above an NMOS threshold, also in a dip to 1.0 V where MFP may
* conduct from F at ff_hot (G stayed below 20 mV; simulated).
XMFN  G     VDD  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MDIS: empties BGOOD's load (kit inverter, 20 fF, the output drains) in a few ns with G near 1 V.
XMDIS BGOOD G    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Estimated wire loads (schematic only; removed once the block is drawn and extracted).
CW_NY    NY    VSS 10f
CW_PGB   PGB   VSS 15f
CW_PCB   PCB   VSS 5f
CW_C2G   C2G   VSS 5f
CW_CH    CH    VSS 5f
CW_SU    SU    VSS 10f
CW_CT    CT    VSS 5f
CW_BGOOD BGOOD VSS 10f
CW_F     F     VSS 5f
CW_G     G     VSS 5f
.ends trobi_bgood
