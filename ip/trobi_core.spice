* trobi_core: self-biased threshold-referenced core, I = VGS(MN1)/R1.
*
* MN1 carries the core current with its gate on NY; R1 from NY to VSS carries the same current,
* pushed in by the follower MN2, so VGS1 = I*R1. The PMOS mirror MP1/MP2 with low-voltage cascodes
* MP1C/MP2C copies MN2's current into MN1's drain NX, which closes the loop on MN2's gate.
* NX is the loop's high-impedance node and carries the compensation capacitor CX.
* MN2's gate is brought out as its own port NXG so that a bench can break the loop there;
* trobi_nets joins NXG to NX.
*
* Ports: VDD VSS PG PC NX NXG NY
*   PG  PMOS mirror gate (diode MP1), also drives the bank's feed device
*   PC  cascode gate of the core and of the bank's feed, PG less one VGS (follower MNF, load MN3)
*   NX  MN1 drain, compensated node; NY  MN1 gate = VGS1 = I*R1
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W+0.29) for one finger (kit default diffusion).
* Layout (layout/trobi.tcl): MP1/MP2 as four W=10 units each, ABBA ABBA between dummies, with
* MP1C/MP2C under them as four two-finger units each; MN2 in a deep n-well, its p-well tapped to NY.
* Extracted block alone (benches/core.sp, `signoff run signoff/trobi_core.toml`): core current
* 10.03 uA at tt, 10.10 uA at ss_cold, 9.74 uA at ff_hot (feed copy); DRC clean, LVS matched.

.subckt trobi_core VDD VSS PG PC NX NXG NY

* Reference device. W/L = 5 puts VGS1 near 0.56 V at 10 uA: low enough for the diode-side stack
* at ss_cold (VGS1 + VDSsat(MN2) + VSG(MP1) < 1.52 V), high enough that VGS1 moves only about
* +/-10 % over process and temperature.
XMN1 NX NY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Follower. Wide (weak inversion) and in its own p-well with the body on NY, so VGS2 stays near
* 0.45 V with no body effect and the output-side stack NX = VGS1 + VGS2 fits at 1.62 V.
XMN2 PG NXG NY NY sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* R1 = VGS1/10 uA, res_high_po 1 um wide in four equal segments between two dummies (dummies
* are drawn in layout only and tied to VSS; they carry no current).
XR1A NY  NR1 VSS sky130_fd_pr__res_high_po w=1 l=42
XR1B NR1 NR2 VSS sky130_fd_pr__res_high_po w=1 l=42
XR1C NR2 NR3 VSS sky130_fd_pr__res_high_po w=1 l=42
XR1D NR3 VSS VSS sky130_fd_pr__res_high_po w=1 l=42

* PMOS mirror, lvt at W/L = 20: VSG about 0.6 V at tt, 0.79 V at ss_cold, 0.36 V at ff_hot. Low
* enough for the diode-side stack at ss_cold, high enough that the low-voltage cascode keeps a window
* at ff_hot (at W/L = 40, VSG fell to 0.29 V there and left MP1C no room). Its mismatch moves every
* output alike, never a ratio.
XMP1  NP1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2  NP2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Cascodes of standard VT: in power-down an lvt pair leaked 115 nA from VDD into NX's clamp at
* ff_hot (2 nA/um); pfet_01v8 leaks 11 pA for the same W. Their higher VSG (1.0 V at tt) only
* lowers PC, which costs no headroom.
XMP1C PG  PC NP1 VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=8 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMP2C NX  PC NP2 VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=8 ad=26.1 as=26.1 pd=180.58 ps=180.58

* Cascode bias: PC follows PG one NMOS VGS down. MNF is a follower from PG, loaded by MN3 (a
* quarter of MN1 on NY, about 2.5 uA). VSD(MP1) = VSG(MP1) + VGS(MNF) - VSG(MP1C) then stays
* between the two devices' saturation voltages at every corner. PC tracks PG, so the cascodes can
* never starve the mirror: a PC made by a PMOS diode on MN3 alone floated up with VDD while NY
* was low, and the core stuck at 2 uA with NX at the rail after a 100 us ramp at ff_hot.
XMNF VDD PG PC VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 PC NY VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Compensation: kit MIM capacitor from NX to VSS makes NX the dominant pole (about 2 pF).
XCX NX VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* No wire loads here: the layout's extraction (parasitics "c") carries them.
.ends trobi_core
