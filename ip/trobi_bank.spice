* ------------------------------------------------------------------------------------------------
* trobi_bank: cascode mirror bank, four sinks and two sources
* ------------------------------------------------------------------------------------------------
* The feed MPF/MPFC (copies of MP1/MP1C) pushes the core current through RNC into the NMOS diode
* NG/NC, which drives the sinks and four NMOS feed units; those pull 20 uA from the PMOS diode PGB/PCB,
* which drives the sources and the flag's canaries. NC = NG + I*RNC (0.62 R1, about 0.34 V); PCB is
* the diode MPB on a quarter-width NMOS main. Neither has a zero-current state of its own, so the bank
* comes up with PG and PC. In power-down PG, PC, PGB, PCB are clamped to VDD and NG, NC to VSS, and
* each source unit's inner node is pulled to VSS so that its main's leakage does not reach the output.
* Units are repeated instances, never m=; the layout puts each array in a common-centroid row with a
* dummy at each end. Junction areas: ad = as = 0.29*W, pd = ps = 2*(W+0.29), one finger.

* NMOS unit: main on NG under its cascode on NC. Ports: drain, cascode gate, gate, source.
.subckt trobi_bank_nu D NC NG VSS
* Main: W/L = 1 puts 5 uA at about 0.2 V overdrive; W*L = 182 um^2 for matching.
XM  NX NG VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=13.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
* Cascode: W/L = 4 (low VGS, so NX sits above the main's VDS,sat); small area, small NC load.
XC  D  NC NX VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends trobi_bank_nu

* PMOS unit: main on PGB under its cascode on PCB. Ports: drain, cascode gate, gate, source, and
* the node between main and cascode (PX), which a source unit pulls down in power-down.
.subckt trobi_bank_pu D PCB PGB VDD PX
* Main: W/L = 2.5 puts 5 uA at about 0.3 V overdrive; W*L = 360 um^2 for matching.
XM  PX PGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=12 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Cascode: W/L = 20, low VSG and VSD,sat: the PGB diode's own cascode keeps VSD > VSD,sat at
* ff_hot, where the lvt's VSG is lowest; 20 um^2 keeps PCB light.
XC  D  PCB PX VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends trobi_bank_pu

.subckt trobi_bank VDD VSS PDI PG PC PGB PCB NG NC SNK1 SNK2 SNK3 SNK4 SRC1 SRC2

* Feed: copies of the core's MP1 (lvt) and MP1C (standard VT, which is off with PC clamped to VDD
* in power-down); MPF is the only bank device on PG; pushes the core current into NC.
XMPF  NPF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPFC NC  PC NPF VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=8 ad=26.1 as=26.1 pd=180.58 ps=180.58

* NC generator: two segments of R1's width (w=1 l=52 each, 104 squares against R1's 168), so that
* the drop, VGS1*RNC/R1 = 0.34 V, tracks the core; it sets the NMOS mains' VDS above VDS,sat
* at ff_hot (lowest Vth, largest VDS,sat) while NC stays below the feed cascode's limit at ss_cold.
* In layout both segments lie on the substrate, so the extraction gives them body VSS; LVS does not
* compare resistor bodies.
XRNCA NC  NRN NG sky130_fd_pr__res_high_po w=1 l=52
XRNCB NRN NG  NG sky130_fd_pr__res_high_po w=1 l=52

* NG diode: two units at 10 uA (cascode drain on NG).
XND_U1 NG NC NG VSS trobi_bank_nu
XND_U2 NG NC NG VSS trobi_bank_nu

* Sinks: two units each.
XSNK1_U1 SNK1 NC NG VSS trobi_bank_nu
XSNK1_U2 SNK1 NC NG VSS trobi_bank_nu
XSNK2_U1 SNK2 NC NG VSS trobi_bank_nu
XSNK2_U2 SNK2 NC NG VSS trobi_bank_nu
XSNK3_U1 SNK3 NC NG VSS trobi_bank_nu
XSNK3_U2 SNK3 NC NG VSS trobi_bank_nu
XSNK4_U1 SNK4 NC NG VSS trobi_bank_nu
XSNK4_U2 SNK4 NC NG VSS trobi_bank_nu

* NMOS feed of the source rail: four units, 20 uA out of the PGB diode (DR-11: gm for settling).
XNF_U1 PGB NC NG VSS trobi_bank_nu
XNF_U2 PGB NC NG VSS trobi_bank_nu
XNF_U3 PGB NC NG VSS trobi_bank_nu
XNF_U4 PGB NC NG VSS trobi_bank_nu

* PGB diode: four PMOS units at 20 uA (cascode drain on PGB).
XPD_U1 PGB PCB PGB VDD PXD1 trobi_bank_pu
XPD_U2 PGB PCB PGB VDD PXD2 trobi_bank_pu
XPD_U3 PGB PCB PGB VDD PXD3 trobi_bank_pu
XPD_U4 PGB PCB PGB VDD PXD4 trobi_bank_pu

* Sources: two units each.
XSRC1_U1 SRC1 PCB PGB VDD PXS11 trobi_bank_pu
XSRC1_U2 SRC1 PCB PGB VDD PXS12 trobi_bank_pu
XSRC2_U1 SRC2 PCB PGB VDD PXS21 trobi_bank_pu
XSRC2_U2 SRC2 PCB PGB VDD PXS22 trobi_bank_pu
* Power-down pull-downs of the sources' inner nodes (gate PDI). With PGB at VDD the lvt mains still
* leak about 0.2 nA/um at ff_hot, which reached the outputs (11.7 nA each against the 10 nA limit);
* with PX at VSS the leak goes to VSS and the cascode, gate at VDD over a source at VSS, is hard off.
* Standard-VT and minimum width: off in running state, they leak picoamps into PX.
XSW11 PXS11 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW12 PXS12 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW21 PXS21 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW22 PXS22 PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PCB generator: a quarter-width NMOS main on NG pulls about 1.25 uA from the diode MPB. No cascode:
* PCB sits only 0.45 V above VSS at ss_cold_rlow, and a 2 % error here moves PCB by millivolts.
XMNB  PCB NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=13.5 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
* MPB: W/L chosen so that PCB sits one PMOS main VSD,sat plus margin below the diode's VSG.
XMPB  PCB PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* No wire-load capacitors: the block is drawn (layout/trobi.tcl), and its extraction carries them.
.ends trobi_bank
