* ------------------------------------------------------------------------------------------------
* trobi_bank.spice: cascode mirror bank, four sinks and two sources
* ------------------------------------------------------------------------------------------------
* Units are repeated instances, never m=, because the layout puts each array in a common-centroid
* row with a dummy at each end.
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W+0.29), one finger

* --- NMOS unit ----------------------------------------------------------------------------------
.subckt trobi_bank_nu D NC NG VSS
* Main, 5 uA at about 0.2 V overdrive (W/L = 1), 182 um^2 for matching
XM NX NG VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=13.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
* Cascode, W/L = 4 for a low VGS and a light NC
XC D  NC NX  VSS sky130_fd_pr__nfet_01v8 w=8    l=2    nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
.ends trobi_bank_nu

* --- PMOS unit ----------------------------------------------------------------------------------
* PX, between main and cascode, is a port so that a source unit's switch can pull it down.
.subckt trobi_bank_pu D PCB PGB VDD PX
* Main, 5 uA at about 0.3 V overdrive (W/L = 2.5), 360 um^2 for matching
XM PX PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=12 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Cascode, W/L = 20
* Low VSG and VSD,sat, so that the PGB diode's own cascode stays out of triode at ff_hot, where the
* lvt's VSG is lowest. Its 20 um^2 keeps PCB light.
XC D  PCB PX  VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1  nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends trobi_bank_pu

.subckt trobi_bank VDD VSS PDI PDB PG PC PGB PCB NG NC SNK1 SNK2 SNK3 SNK4 SRC1 SRC2

* --- Feed and NC generator ----------------------------------------------------------------------
* NC and PCB have no zero-current state of their own, so the bank comes up with PG and PC.

* Feed, copies of MP1 and MP1C
* MPFC is standard VT, so that it is off with PC clamped to VDD in power-down. MPF is the only bank
* device on PG.
XMPF     NPF   PG  VDD VDD       sky130_fd_pr__pfet_01v8_lvt w=40   l=2    nf=4 ad=11.6   as=11.6   pd=82.32  ps=82.32
XMPFC    NC    PC  NPF VDD       sky130_fd_pr__pfet_01v8     w=90   l=0.5  nf=8 ad=13.05  as=26.1   pd=92.32  ps=184.64

* RNC, two segments of R1's width
* 104 squares against R1's 168, so that the drop VGS1*RNC/R1 = 0.34 V tracks the core. It holds the
* NMOS mains above VDS,sat at ff_hot and NC below the feed cascode's limit at ss_cold.
* The layout places both segments on the substrate, so the extraction gives them body VSS. LVS does
* not compare resistor bodies.
XRNCA    NC    NRN NG            sky130_fd_pr__res_high_po   w=1    l=52
XRNCB    NRN   NG  NG            sky130_fd_pr__res_high_po   w=1    l=52

* --- NMOS units ---------------------------------------------------------------------------------
* NG diode, two units at 10 uA
XND_U1   NG    NC  NG  VSS       trobi_bank_nu
XND_U2   NG    NC  NG  VSS       trobi_bank_nu

* Sinks, two units each, each pair on its own cascode gate
XSNK1_U1 SNK1  NC1 NG  VSS       trobi_bank_nu
XSNK1_U2 SNK1  NC1 NG  VSS       trobi_bank_nu
XSNK2_U1 SNK2  NC2 NG  VSS       trobi_bank_nu
XSNK2_U2 SNK2  NC2 NG  VSS       trobi_bank_nu
XSNK3_U1 SNK3  NC3 NG  VSS       trobi_bank_nu
XSNK3_U2 SNK3  NC3 NG  VSS       trobi_bank_nu
XSNK4_U1 SNK4  NC4 NG  VSS       trobi_bank_nu
XSNK4_U2 SNK4  NC4 NG  VSS       trobi_bank_nu

* Source-rail feed, 20 uA for the gm to settle
XNF_U1   PGB   NC  NG  VSS       trobi_bank_nu
XNF_U2   PGB   NC  NG  VSS       trobi_bank_nu
XNF_U3   PGB   NC  NG  VSS       trobi_bank_nu
XNF_U4   PGB   NC  NG  VSS       trobi_bank_nu

* --- PMOS units ---------------------------------------------------------------------------------
* PGB diode, four units at 20 uA
XPD_U1   PGB   PCB PGB VDD PXD1  trobi_bank_pu
XPD_U2   PGB   PCB PGB VDD PXD2  trobi_bank_pu
XPD_U3   PGB   PCB PGB VDD PXD3  trobi_bank_pu
XPD_U4   PGB   PCB PGB VDD PXD4  trobi_bank_pu

* Sources, two units each, each pair on its own cascode gate
XSRC1_U1 SRC1  PCB1 PGB VDD PXS11 trobi_bank_pu
XSRC1_U2 SRC1  PCB1 PGB VDD PXS12 trobi_bank_pu
XSRC2_U1 SRC2  PCB2 PGB VDD PXS21 trobi_bank_pu
XSRC2_U2 SRC2  PCB2 PGB VDD PXS22 trobi_bank_pu

* Source pull-downs, gate PDI
* In power-down each pulls its source unit's PX to VSS. With PGB at VDD the lvt mains still leak at
* ff_hot; with PX at VSS that leak goes to VSS, and the cascode (gate at VDD, source at VSS) is hard
* off. Standard VT at minimum width, so that they leak only picoamps into PX while running.
XSW11    PXS11 PDI VSS VSS       sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSW12    PXS12 PDI VSS VSS       sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSW21    PXS21 PDI VSS VSS       sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSW22    PXS22 PDI VSS VSS       sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* --- PCB generator ------------------------------------------------------------------------------
* Quarter-width main on NG, about 1.25 uA from the diode MPB
* No cascode: PCB sits only 0.45 V above VSS at ss_cold_rlow, and a 2 % error here moves PCB by
* millivolts only.
XMNB     PCB   NG  VSS VSS       sky130_fd_pr__nfet_01v8     w=3.4  l=13.5 nf=1 ad=0.986  as=0.986  pd=7.38   ps=7.38
* MPB, sized to hold PCB one main VSD,sat plus margin below the diode's VSG
XMPB     PCB   PCB VDD VDD       sky130_fd_pr__pfet_01v8_lvt w=1    l=6    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* --- Consumer sleep ----------------------------------------------------------------------------
* A consumer may let go of its pin (its island's supply off, or a switch in its path open). Each
* pin then has a clamp that keeps its main saturated, and each output's cascodes sit on a gate of
* their own behind a filter, so that the other outputs stay within 2 % (1.55 % at worst on the
* schematic; the drawn pin tracks still couple more, see the design review's S4-8).

* Sink clamps, gate NC
* Off while a consumer holds the pin. An open pin stops at NC less the clamp's VGS, 0.39 to
* 0.46 V over the corners, with the cascode at its edge and the main about 0.1 V above VDS,sat.
* A lower level (W=8 L=0.3, about 0.33 V) lets the main near triode and moved the others by
* 2.4 % at ff_hot_rhigh. Short, so that its own gate charge on NC is a few fC.
XKSNK1   VDD   NC   SNK1 VSS     sky130_fd_pr__nfet_01v8     w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKSNK2   VDD   NC   SNK2 VSS     sky130_fd_pr__nfet_01v8     w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKSNK3   VDD   NC   SNK3 VSS     sky130_fd_pr__nfet_01v8     w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKSNK4   VDD   NC   SNK4 VSS     sky130_fd_pr__nfet_01v8     w=8    l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Source clamps, gate PCB
* Drawn like the source cascodes (lvt, L=1), so that an open pin stops at the cascodes' source PX,
* which sits 0.30 V below VDD at ss_cold and 0.45 V at ff_hot. Only a clamp like the cascode
* follows PX from PCB: a standard-VT clamp let the pin pass PX at ss_cold (4.4 %), and a short lvt
* one conducts at 125 C well inside the consumer's range.
XKSRC1   VSS   PCB  SRC1 VDD     sky130_fd_pr__pfet_01v8_lvt w=32   l=1    nf=2 ad=9.28 as=4.64 pd=65.16 ps=32.58
XKSRC2   VSS   PCB  SRC2 VDD     sky130_fd_pr__pfet_01v8_lvt w=32   l=1    nf=2 ad=9.28 as=4.64 pd=65.16 ps=32.58

* Cascode gate filters, 200 kOhm each
* An open pin's step reaches its cascodes' gate through Cgd. On the shared NC or PCB that kick
* moved every other output by 3 % within nanoseconds; behind a filter it reaches the rail over
* about 60 ns on the cascodes' own gate capacitance. A further 0.2 pF on each sink gate slowed the
* release to 1.82 us at ff_hot_rhigh, against 1.59 us without it.
XRNC1    NC    NC1  VSS          sky130_fd_pr__res_high_po   w=0.35 l=200
XRNC2    NC    NC2  VSS          sky130_fd_pr__res_high_po   w=0.35 l=200
XRNC3    NC    NC3  VSS          sky130_fd_pr__res_high_po   w=0.35 l=200
XRNC4    NC    NC4  VSS          sky130_fd_pr__res_high_po   w=0.35 l=200
XRPCB1   PCB   PCB1 VSS          sky130_fd_pr__res_high_po   w=0.35 l=200
XRPCB2   PCB   PCB2 VSS          sky130_fd_pr__res_high_po   w=0.35 l=200

* --- Power-down of the filtered gates ----------------------------------------------------------
* Each output's cascode gate is cut with its diode's, so that no output runs for the filter's time
* while its diode is off. Left to the filters, a PD pulse of 5 to 10 ns drove the sinks 73 % over
* their final at ff_hot_rhigh. The NC clamps are slow (and so is trobi_pd's on NC), because a fast
* one turned the cascodes off within 2 ns and their channel charge came out of the pins.
XDNC1    NC1   PDI  VSS VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDNC2    NC2   PDI  VSS VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDNC3    NC3   PDI  VSS VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDNC4    NC4   PDI  VSS VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDPCB1   PCB1  PDB  VDD VDD      sky130_fd_pr__pfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
XDPCB2   PCB2  PDB  VDD VDD      sky130_fd_pr__pfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

* No wire loads here: the extracted layout carries them
.ends trobi_bank
