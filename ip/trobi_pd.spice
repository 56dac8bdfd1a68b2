* trobi_pd: power-down input buffer and clamps.
*
* PD (active high) drives only the input of a CMOS Schmitt trigger, so no other net hangs on the pin
* and a slow edge gives one clean transition. Its output is PDB (power-down, inverted); an inverter
* makes PDI (power-down, buffered). PDI and PDB go to the start-up and flag blocks.
* In power-down the clamps force every rail to the level at which its generator draws nothing:
*   PG, PC, PGB, PCB to VDD: each is a PMOS diode's gate-drain, off at VSG = 0;
*   NX, NY, NG, NC to VSS: NMOS gates, off at VGS = 0.
* Every branch from VDD to VSS then holds at least one off main device, and every high-impedance node
* that drives a gate is held. (PC and PCB to VDD rather than VSS: their generators are PMOS diodes, which
* a VSS clamp would turn into paths of tens of uA; the dead-cascode start of DR-6 is covered by the
* start-up's MS2 on PC and by the bank's own PCB generator.)
*
* Ports: VDD VSS PD PDI PDB PG PC NX NY PGB PCB NG NC
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W+0.29) for one finger.

.subckt trobi_pd VDD VSS PD PDI PDB PG PC NX NY PGB PCB NG NC

* Schmitt trigger: SP1/SP2 and SN1/SN2 in series, SP3/SN3 feedback set the hysteresis. Logic devices
* as in the kit's cells (pfet_01v8_hvt, nfet_01v8, L=0.15): an lvt PMOS here leaked 0.83 uA at
* ff_hot with PD high, four times the power-down budget.
XSP1 SPA  PD   VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 PDB  PD   SPA  VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 SPA  PDB  VSS  VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1 SNA  PD   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN2 PDB  PD   SNA  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN3 SNA  PDB  VDD  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Inverter PDB -> PDI, sized to drive the clamp gates (about 30 fF) in a few ns.
XIP  PDI  PDB  VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN  PDI  PDB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Clamps to VDD, gate PDB (on in power-down). Standard VT: an lvt clamp leaked about 200 nA into its
* rail at ff_hot while running (2 % of PG's current, 8 % of PC's); pfet_01v8 leaks picoamps, and at
* VSG = VDD W=1 L=0.5 still pulls a rail through its pF within 100 ns.
XCPG  PG   PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPC  PC   PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPGB PGB  PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPCB PCB  PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Clamps to VSS, gate PDI (on in power-down); nfet_01v8 off leaks picoamps.
XCNX  NX   PDI  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNY  NY   PDI  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNG  NG   PDI  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNC  NC   PDI  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads (schematic only; removed once the block is drawn and extracted).
CW_PDI PDI VSS 20f
CW_PDB PDB VSS 20f
.ends trobi_pd
