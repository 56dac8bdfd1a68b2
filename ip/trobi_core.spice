* ------------------------------------------------------------------------------------------------
* trobi_core.spice: threshold-referenced core, I = VGS(MN1)/R1
* ------------------------------------------------------------------------------------------------
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W+0.29) a finger; devices of several fingers sum
* their drawn columns, a shared column counted once

.subckt trobi_core VDD VSS PG PC NX NXG NY

* --- Reference ----------------------------------------------------------------------------------
* W/L = 5 puts VGS1 near 0.56 V at 10 uA: low enough for the diode-side stack at ss_cold, high
* enough that VGS1 moves only about 10 % over process and temperature.
XMN1  NX  NY  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2   nf=1 ad=2.9    as=2.9    pd=20.58   ps=20.58

* Follower
* Wide and in its own p-well with the body on NY, so that NX = VGS1 + VGS2 fits at 1.62 V. Its gate
* is the port NXG, which trobi_nets joins to NX and the loop bench breaks apart.
XMN2  PG  NXG NY  NY  sky130_fd_pr__nfet_01v8_lvt w=40 l=1   nf=4 ad=5.8    as=8.7    pd=41.16   ps=61.74

* R1, four segments (two dummies tied to VSS in layout only)
XR1A  NY  NR1 VSS     sky130_fd_pr__res_high_po   w=1  l=42
XR1B  NR1 NR2 VSS     sky130_fd_pr__res_high_po   w=1  l=42
XR1C  NR2 NR3 VSS     sky130_fd_pr__res_high_po   w=1  l=42
XR1D  NR3 VSS VSS     sky130_fd_pr__res_high_po   w=1  l=42

* --- Mirror -------------------------------------------------------------------------------------
* W/L = 20, no wider: a lower VSG at ff_hot leaves the cascode no room. Each is drawn as four
* fingers of W=10, interleaved ABBA ABBA between dummies.
XMP1  NP1 PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2   nf=4 ad=11.6   as=11.6   pd=82.32   ps=82.32
XMP2  NP2 PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2   nf=4 ad=11.6   as=11.6   pd=82.32   ps=82.32

* Cascodes
* Standard VT, because an lvt cascode leaks into NX's clamp in power-down at ff_hot. W=90 lowers
* VSG(MP1C) and so raises VSD(MP1) = VSG(MP1) + VGS(MNF) - VSG(MP1C), least at ff, 125 C, 1.62 V.
XMP1C PG  PC  NP1 VDD sky130_fd_pr__pfet_01v8     w=90 l=0.5 nf=8 ad=13.05  as=26.1   pd=92.32   ps=184.64
XMP2C NX  PC  NP2 VDD sky130_fd_pr__pfet_01v8     w=90 l=0.5 nf=8 ad=13.05  as=26.1   pd=92.32   ps=184.64

* Cascode bias, PC = PG - VGS(MNF)
* PC follows PG, so the cascodes cannot starve the mirror after a slow ramp. MN3 is standard VT on
* NY, so that MNF runs at a lower current when cold and lifts PC there.
XMNF  VDD PG  PC  VSS sky130_fd_pr__nfet_01v8     w=4  l=2   nf=1 ad=1.16   as=1.16   pd=8.58    ps=8.58
XMN3  PC  NY  VSS VSS sky130_fd_pr__nfet_01v8     w=10 l=2   nf=1 ad=2.9    as=2.9    pd=20.58   ps=20.58

* --- Compensation -------------------------------------------------------------------------------
* About 1.8 pF on NX
XCX   NX  VSS         sky130_fd_pr__cap_mim_m3_1  w=30 l=30

* No wire loads here: the extracted layout carries them
.ends trobi_core
