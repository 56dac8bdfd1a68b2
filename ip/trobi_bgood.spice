* trobi_bgood: bias-good flag. A window comparator between the core's two branches, then an RC timer.
*
* Replica MR1-4, a quarter of the core's MN1 on NY, carries a quarter of MP2's current (MN1 sinks what
* MP2 sources once NX has settled). Canary MC/MCC, a quarter-scale copy of one source output on
* PGB/PCB, carries a quarter of MP1's current as the bank copies it. The window is open when
* 0.9 < I(MR)/I(MC) < 1.1. During a rise NY is short of its final value and MR, steep in NY, is far
* below the canary (DR-7); with MP2 out of headroom NX falls and the same happens (DR-12).
* The canary's drain sits on a copy of the consumer load plus about 150 mV (diode MCD, resistor RC),
* so it leaves regulation before any source output does.
* Comparison: MR's current goes into the PMOS diode RP (5 units), the canary's into the NMOS diode
* CG (5 units). The stacked replica runs at about 0.90 of the canary (0.87 to 0.92 over corners), so
* the window is centred there: node CA, one RP unit against 0.81 of a CG unit, is high while
* I(MR)/I(MC) is above 0.9 of its running value; node CB, one RP unit against 0.985 of a CG unit, is
* low while it is below 1.1 of it. WO = CA and not CB.
* Timer: while WO is high, MT1/MT2 (PGB, about I/8) charge CT; the detector MD, an nfet_01v8_lvt
* at a sixteenth of MN1's current density, trips about 0.1 V below VGS1, so the delay is about
* CT*0.85*VGS1/(I/8) = 6.8*R1*CT, an R1*CT time (1 us at tt). The low density cancels R1's
* temperature coefficient: the trip falls further below VGS1 when hot.
* Reset: SU or PDI pulls CA low and CB high (closes the window), which discharges CT and holds DET
* high; BGOOD = NOR(SU, RST, DET) also takes SU directly, and the SU-gated PMOS sits at the top of
* the pull-up stack, so BGOOD cannot follow VDD up on a ramp while SU rises with VDD (DR-8).
* Power-down (PDI high, PDB low; PGB and PCB at VDD, NY at VSS, SU low from the other blocks): MR,
* MC, MT1/MT2, MDL are off; RP is clamped to VDD, CG to VSS, CA to VSS, CB to VDD, CT to VSS, DET
* to VDD, and BGOOD is driven low (DR-2). Logic is static CMOS.
*
* Ports: VDD VSS PDI PDB SU NY PGB PCB BGOOD
*   PDI, PDB  power-down, buffered, and its complement (trobi_pd)
*   SU        start-up active (trobi_startup): high while the core is not running
*   NY        core's VGS1 (MN1 gate);  PGB, PCB  bank's source-rail gate and cascode gate
*   BGOOD     flag out, CMOS, drives a kit logic input
* Currents at tt, running: MR 2.25 uA, canary 2.5 uA, CA and CB 0.45 uA each, detector load 0.25 uA;
* 5.9 uA in all (simulated, stand-ins for the other blocks).
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W+0.29) for one finger (kit default diffusion).

.subckt trobi_bgood VDD VSS PDI PDB SU NY PGB PCB BGOOD

* --- Replica and canary ---------------------------------------------------------------------------
* Replica: four MN1 devices (W=10 L=2) in series, about a quarter of MN1's current at its VGS. A
* single W=2.5 L=2 sits in another W bin and gave 0.78 to 0.95 of a quarter over the corners
* (simulated at the five corners, VDS = 1 V); the stack gives 0.89 to 0.92, steady enough for a
* +/-10 % window, and its 80 um^2 cut the replica's sigma to about 1.4 %. It adds 80 um^2 of gate to
* NY.
XMR1  RP  NY  NR1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2  NR1 NY  NR2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR3  NR2 NY  NR3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR4  NR3 NY  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Replica load: PMOS diode of 5 units, 0.45 uA each, 16 um^2 a unit (sigma(dI/I) about 1.5 %); its
* 80 um^2 in all settle RP in about 0.3 us after release (units of 80 um^2 took 1 us and delayed the
* window). lvt, so that the replica keeps its current down to a supply of about 0.8 V: with
* pfet_01v8 (VSG near 1 V) the replica lost headroom on a 10 us ramp at ff_hot just as the canary
* did, the ratio stayed near 1 and the window opened with the outputs 30 to 50 % low. The window's
* mirror devices MPA/MPB are of the same kind.
XMRD1 RP  RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD2 RP  RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD3 RP  RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD4 RP  RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD5 RP  RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Canary: the bank's PMOS unit (main W=30 L=12, cascode W=20 L=1, 5 uA) with both widths halved:
* 2.5 uA, a quarter of one 10 uA source output.
XMC   CM  PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=12 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMCC  CD  PCB CM  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Consumer copy plus about 150 mV: the 5-unit diode CG runs at the consumer's current density
* (nfet_01v8 W=4 L=1 at 10 uA, 2.5 uA per unit W/L) but its long units sit about 40 mV lower, so RC
* (two segments, about 76 kOhm, 190 mV at 2.5 uA) puts CD about 150 mV above the consumer. With
* 50 mV (one 36 kOhm segment) the canary kept its current on a 10 us ramp at ff_hot until VDD was
* 30 mV below the point where the sources entered their 5 % band, and the flag led them by 0.16 us:
* an output 5 % short must close a window that opens at 10 %, so the canary needs the larger offset.
XRC   CD  CG1 VSS sky130_fd_pr__res_high_po w=1 l=114
XRC2  CG1 CG  VSS sky130_fd_pr__res_high_po w=1 l=114
* Canary load: NMOS diode of 5 units, 0.5 uA each; W*L = 20 um^2 a unit, sigma(dI/I) about 0.6 %.
XMCD1 CG  CG  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD2 CG  CG  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD3 CG  CG  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD4 CG  CG  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD5 CG  CG  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- Window comparator ----------------------------------------------------------------------------
* Low side (CA): one RP unit against 0.81 of a CG unit (W 1.62 against 2, same length and W bin).
XMPA  CA  RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA  CA  CG  VSS VSS sky130_fd_pr__nfet_01v8 w=1.62 l=10 nf=1 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
* High side (CB): one RP unit against 0.985 of a CG unit (W 1.97).
XMPB  CB  RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB  CB  CG  VSS VSS sky130_fd_pr__nfet_01v8 w=1.97 l=10 nf=1 ad=0.5713 as=0.5713 pd=4.52 ps=4.52

* --- Reset logic (static CMOS, nfet_01v8 and pfet_01v8 at L=0.5) ---------------------------------
* No lvt in logic or clamps: a pfet_01v8_lvt W=0.42 L=0.5 leaks 85 nA off at ff_hot (pfet_01v8: 11
* pA),
* which tipped CB's 50 nA balance and would take the whole power-down share (simulated).
* SUP = NOR(SU, PDI): low while the core is not running or in power-down.  CL = not SUP.
XG1P1 G1M SU  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1P2 SUP PDI G1M VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG1N1 SUP SU  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1N2 SUP PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2P  CL  SUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG2N  CL  SUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Comparator reset and power-down clamps: CA to VSS, CB to VDD (window closed). Each overpowers a
* 0.45 uA comparator device by two orders of magnitude.
XKA   CA  CL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB   CB  SUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Power-down clamps of the two diode gates (they float once NY and PGB are off).
XKRP  RP  PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKCG  CG  PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NA = not CA.  WO = NOR(NA, CB): window open.  RST = not WO.
XG3P  NA  CA  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG3N  NA  CA  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG4P1 G4M NA  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG4P2 WO  CB  G4M VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG4N1 WO  NA  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG4N2 WO  CB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG5P  RST WO  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG5N  RST WO  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- Timer ----------------------------------------------------------------------------------------
* Charge current: two canary mains in series on PGB, about I/8 (1.25 uA at tt); same W and L bins as
* the bank unit, so the ratio holds over corners. It flows into MTR while RST is high.
XMT1  T1  PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=12 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMT2  CT  PGB T1  VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=12 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* Ct: kit MIM, about 2.7 pF, sized for 1.0 us at tt (simulated). Drawn over the devices.
XCT   CT  VSS sky130_fd_pr__cap_mim_m3_1 w=36.5 l=37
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

* Estimated wire loads (schematic only; removed once the block is drawn and extracted).
CW_NY    NY    VSS 10f
CW_PGB   PGB   VSS 15f
CW_PCB   PCB   VSS 5f
CW_SU    SU    VSS 10f
CW_CT    CT    VSS 5f
CW_BGOOD BGOOD VSS 10f
.ends trobi_bgood
