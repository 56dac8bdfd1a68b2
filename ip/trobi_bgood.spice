* ------------------------------------------------------------------------------------------------
* trobi_bgood.spice: bias-good flag, window comparator and timer
* ------------------------------------------------------------------------------------------------
* Two comparisons open the window, because one ratio cannot tell a core that is not yet final
* (replica low) from lost headroom (canary low). Every ratio is made of whole units of one device
* size, a half unit being two units in series, so that it tracks over the corners.
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W+0.29), one finger

.subckt trobi_bgood VDD VSS PDI PDB SU NY PGB PCB BGOOD

* --- Replica and canaries -----------------------------------------------------------------------
* Replica, 2.27 uA at tt
* Four MN1 devices (W=10 L=2) in series carry about a quarter of MN1's current at its VGS, because
* a single narrower device falls in another model W bin. The stack gives 0.89 to 0.92 of a quarter
* (simulated at the five corners, VDS = 1 V), and its 80 um^2 cut the replica's sigma to about
* 1.4 %. It adds 80 um^2 of gate to NY.
XMR1  RP    NY  NR1 VSS sky130_fd_pr__nfet_01v8_lvt w=10   l=2   nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMR2  NR1   NY  NR2 VSS sky130_fd_pr__nfet_01v8_lvt w=10   l=2   nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMR3  NR2   NY  NR3 VSS sky130_fd_pr__nfet_01v8_lvt w=10   l=2   nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMR4  NR3   NY  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10   l=2   nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58
* Replica load RP, 3.5 units of 0.65 uA (XMRD4 over XMRD5 the half)
* W=3 L=12 (36 um^2) runs at a high density for a low gm/I and a light RP, which carries nine such
* devices (324 um^2) and must settle within the rise. The units are lvt, so that the replica keeps
* its current down to a supply of about 0.8 V and does not lose headroom together with the canary.
* MPA/MPB in the window are of the same kind.
XMRD1 RP    RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=12  nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMRD2 RP    RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=12  nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMRD3 RP    RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=12  nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMRD4 RPH   RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=12  nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMRD5 RP    RP  RPH VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=12  nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58

* C2, unstarved canary, 1.25 uA
* The bank's PMOS unit at an eighth of both widths (main W=7.5 L=12, cascode W=5 L=1). It has the
* headroom of a source output, so it follows the bank's PGB/NG state and not its own drain. An
* eighth keeps the block near 6 uA with C1 and C3 added.
XMC   CM    PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5  l=12  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XMCC  C2G   PCB CM  VDD sky130_fd_pr__pfet_01v8_lvt w=5    l=1   nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
* C2G diode, 4 units of 0.31 uA
* No offset: C2's drain sits one diode VGS up, about where the consumers hold the outputs. W=1 L=15
* keeps the gate on C2G small, so that C2G follows C2 after the source kick.
XMCD1 C2G   C2G VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=15  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMCD2 C2G   C2G VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=15  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMCD3 C2G   C2G VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=15  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMCD4 C2G   C2G VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=15  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* C1, headroom canary, 0.65 uA at tt
* The PMOS unit at a sixteenth of both widths, to stay within the current budget. It drains into a
* consumer copy raised by one lvt VGS (MHO over MHD), so it loses its current at a higher supply
* than the bank's feed or any output does. Over 20 fixed-seed mismatch samples at ss_cold_rlow,
* 1.62 V, I(C1)/I(C3) stood 0.117 to 0.157 above CH's threshold (0.137 without mismatch).
XMH   HM    PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=12  nf=1 ad=1.0875 as=1.0875 pd=8.08  ps=8.08
XMHC  HD    PCB HM  VDD sky130_fd_pr__pfet_01v8_lvt w=2.5  l=1   nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58
* Offset, about VGS1
* An lvt diode with its body on its source (own p-well, like the core's MN2), 0.43 V at
* ff_hot_rhigh to 0.59 V at ss_cold_rlow. It follows the drop that the bank's feed needs (RNC's
* 0.62*VGS1 over an NMOS diode). W=4 closes the window 0.05 to 0.12 V above the outputs' 5 % point
* (whole circuit) and leaves C1 at 0.967 of C3 at ss_cold_rlow, 1.62 V.
XMHO  HD    HD  HG  HG  sky130_fd_pr__nfet_01v8_lvt w=4    l=8   nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
* Consumer copy at a consumer's density, W/L = 0.25 at 0.625 uA
XMHD  HG    HG  VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=8   nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
* C3, C1's twin (same W, L and bins), unstarved
XMU   UM    PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=12  nf=1 ad=1.0875 as=1.0875 pd=8.08  ps=8.08
XMUC  CH    PCB UM  VDD sky130_fd_pr__pfet_01v8_lvt w=2.5  l=1   nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58
* CH pull-down, 1.175 of MHD (W 2.35 against 2)
* CH is low while I(C1) is above 0.85 of I(C3). C1's current falls gradually as its cascode and then
* its main leave saturation, about 0.07 of ratio per 50 mV of supply, so 0.85 rather than 0.9 keeps
* 0.12 V between the close point and 1.62 V at ss_cold_rlow.
XMNH  CH    HG  VSS VSS sky130_fd_pr__nfet_01v8     w=2.35 l=8   nf=1 ad=0.6815 as=0.6815 pd=5.28  ps=5.28

* --- Window comparator (rise complete) ----------------------------------------------------------
* Open while 0.83 < I(MR)/I(C2) / 1.83 < 1.19, where 1.83 is the running ratio (1.80 to 1.86 over
* the five corners and tt at -40/125 C and 1.62/1.98 V). The window is this wide for mismatch,
* because the chain behind it (MP2 against MPF, MN1 against the replica) alone has a sigma of 2.6
* to 3.4 % of current. The replica's steepness keeps the flag after the outputs: at the low edge
* the core is still about 2.5 % short. During a rise, and when MP2 runs out of headroom and NX
* falls, MR (steep in NY) is far below C2.
* Pair margins, mean over sigma of 40 fixed-seed samples at the five corners (flagmargin bench):
* CA 4.8 (ss_cold) to 8.1, CB 5.2 (ss_cold) to 7.7, CH 6.3 (ss_cold) to 9.4.

* Low side CA, 1.30 uA, high above a ratio of 1.53
XMPA  CA    RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=12  nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMPA2 CA    RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=12  nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMNA  CA    C2G VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=15  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNA2 CA    C2G VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=15  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNA3 CA    C2G VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=15  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNA4 CA    C2G NAH VSS sky130_fd_pr__nfet_01v8     w=1    l=15  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNA5 NAH   C2G VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=15  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
* High side CB, 1.30 uA, low below a ratio of 2.19
XMPB  CB    RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=12  nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMPB2 CB    RP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3    l=12  nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMNB  CB    C2G VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=15  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNB2 CB    C2G VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=15  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNB3 CB    C2G VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=15  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNB4 CB    C2G VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=15  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNB5 CB    C2G VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=15  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* --- Dead-core detector -------------------------------------------------------------------------
* Z is high while MN1's current is short, by the block's own copy of the start-up's detector, and
* MZA then holds CA low, so that the window is closed with the core at zero current whatever SU
* does. Without it the comparators float at zero current, and at ff_hot the lvt loads' leakage
* opened the window and charged CT, so that BGOOD rose with every output at 12 nA.
* Pull-up, eight long PMOS with gates on VSS, about 40 to 120 nA over the corners (one such device
* carries 311 to 961 nA)
XMZU1  ZU1   VSS VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMZU2  ZU2   VSS ZU1   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMZU3  ZU3   VSS ZU2   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMZU4  ZU4   VSS ZU3   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMZU5  ZU5   VSS ZU4   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMZU6  ZU6   VSS ZU5   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMZU7  ZU7   VSS ZU6   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMZU8  Z     VSS ZU7   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* MN1 copy, a tenth: the threshold on MN1's current is about 0.4 to 1.2 uA
XMZN  Z     NY  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=2   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMZA  CA    Z   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* --- Reset logic --------------------------------------------------------------------------------
* Static CMOS of nfet_01v8 and pfet_01v8 at L=0.5. No lvt in logic or clamps: a pfet_01v8_lvt of
* W=0.42 L=0.5 leaks 85 nA off at ff_hot (pfet_01v8: 11 pA; simulated), which upsets CB's balance
* and would take the whole power-down share.

* SUP = NOR(SU, PDI), CL = not SUP
XG1P1 G1M   SU  VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XG1P2 SUP   PDI G1M VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XG1N1 SUP   SU  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XG1N2 SUP   PDI VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XG2P  CL    SUP VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XG2N  CL    SUP VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* Window reset, CA to VSS, CB and CH to VDD
XKA   CA    CL  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XKB   CB    SUP VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XKH   CH    SUP VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* Diode gate clamps, power-down
XKRP  RP    PDB VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XKCG  C2G   PDI VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XKHG  HG    PDI VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XKHD  HD    PDI VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* NA = not CA, WO = NOR(NA, CB, CH), RST = not WO
XG3P  NA    CA  VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XG3N  NA    CA  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XG4P1 G4M   NA  VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XG4P2 G4N   CB  G4M VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XG4N1 WO    NA  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XG4N2 WO    CB  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XG4P3 WO    CH  G4N VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XG4N3 WO    CH  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XG5P  RST   WO  VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XG5N  RST   WO  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* --- Timer --------------------------------------------------------------------------------------
* While WO is high, MT1/MT2 charge CT until the detector MD trips about 0.1 V below VGS1. The delay
* is about CT*0.85*VGS1/(I/8) = 6.8*R1*CT, an R1*CT time.

* Charge current, about I/8 from PGB
* It flows into MTR while RST is high. The devices are small on purpose: they leave saturation as CT
* nears VDD after the flag, and the change of their gate charge pulls PGB and so the sources.
XMT1  T1    PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=3   nf=1 ad=1.0875 as=1.0875 pd=8.08  ps=8.08
XMT2  CT    PGB T1  VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=3   nf=1 ad=1.0875 as=1.0875 pd=8.08  ps=8.08
* Ct, kit MIM, about 2.0 pF
* The flag rises 1.77 us after a 100 ns ramp at tt and at most 2.39 us after a release (startup and
* pdrelease benches, CI run).
XCT   CT    VSS         sky130_fd_pr__cap_mim_m3_1  w=31.5 l=32
* CT discharge while RST is high
XMTR  CT    RST VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
* Detector, load I/40 (0.25 uA at tt)
* nfet_01v8_lvt at MN1's length, W/L = 2 against a twentieth-width PMOS unit on PGB: a sixteenth of
* MN1's density (I/5 per W/L), so it trips n*Vt*ln16 (80 to 120 mV) below VGS1, further when hot.
* That cancels R1's TC in the delay, and the corners' R*C spread is left: 0.77 to 1.31 us
* (simulated at the five corners).
XMD   DET   CT  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=2   nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMDL  DET   PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5  l=12  nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
* DET held high, window closed
XKD   DET   WO  VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* --- Output, BGOOD = NOR(SU, RST, DET) ----------------------------------------------------------
* SU's PMOS sits at the top of the stack: with SU rising with VDD it has VSG = 0 from the first
* volts, so that BGOOD cannot follow VDD up on a ramp. Sized to drive a kit inverter plus 20 fF in
* a few ns at 1.62 V cold.
XOP1  O1    SU  VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=0.5 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XOP2  O2    RST O1  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.5 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XOP3  BGOOD DET O2  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.5 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XON1  BGOOD SU  VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XON2  BGOOD RST VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XON3  BGOOD DET VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* --- Supply-loss discharge ----------------------------------------------------------------------
* In a supply collapse BGOOD keeps its charge: the output PMOS drains clamp it one junction above
* the dead VDD (0.52 V after 20 us at ss_cold), and on the return it counts as high until SU passes
* an NMOS threshold, at VDD near 1.1 V. F is charged to VDD - VT by MFD and held on CF. No p+
* diffusion sits on F outside MFP's own n-well, so F keeps its charge when VDD is gone (1.05 V at
* ss_cold, 1.25 V at ff_hot after 20 us; simulated).
* MFP/MFN are an inverter of VDD powered from F. With the supply up, G is at VSS (MFP sees
* VSG = F - VDD < 0). Once VDD falls below F - VT(MFP), G goes to F, and MDIS empties BGOOD during
* the 100 ns fall and holds it low until MFN pulls G down again at VDD near 0.8 V on the return. By
* then nothing drives BGOOD up (it stayed below 0.04 V through the return at ss_cold, tt and ff_hot;
* simulated).

* MFD, lvt for a high F
* L=2 keeps its off leakage (VGS = 0 in a collapse) from draining CF when hot.
XMFD  VDD   VDD F   VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=2   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
* CF, kit MIM, 0.21 pF (simulated)
* Some 20 times G's load, so that G reaches nearly F.
XCF   F     VSS         sky130_fd_pr__cap_mim_m3_1  w=10   l=10
* MFP, lvt
* It turns on hard from F near 1 V at ss_cold: 2.4 uA at VSG = 1.05 V, ss, -40 C, where a pfet_01v8
* of the same size gives 55 nA (simulated). Body on F in its own n-well, so that F has no junction
* to VDD. Off by F - VDD = -VT(MFD) while running and in power-down.
XMFP  G     VDD F   F   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* MFN, holds G at VSS
* It holds G down whenever VDD is above an NMOS threshold, also in a dip to 1.0 V where MFP may
* conduct from F at ff_hot (G stayed below 20 mV; simulated).
XMFN  G     VDD VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* MDIS, empties BGOOD's load in a few ns with G near 1 V
XMDIS BGOOD G   VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* --- Wire loads ---------------------------------------------------------------------------------
* Estimated, until the block is drawn and extracted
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
