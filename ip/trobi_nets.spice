* trobi_nets: the wiring of Trobi's five blocks, with the start-up's supply on its own port VDDSU so
* that a bench can measure the start-up branch's current apart from the rest (DR-5). The IP's top,
* trobi.spice, ties VDDSU to VDD. Hand-written.
*
* Ports: VDD VDDSU VSS PD SNK1 SNK2 SNK3 SNK4 SRC1 SRC2 BGOOD
* Inner nets (architecture.md, Ports and nets): PDI PDB (buffered power-down and complement), PG PC
* (core mirror and cascode gates), NX (MN1 drain, also MN2's gate: the core's NXG port joins it here),
* NY (VGS1), NG NC (sink rail), PGB PCB (source rail), SU (start-up active).

.subckt trobi_nets VDD VDDSU VSS PD SNK1 SNK2 SNK3 SNK4 SRC1 SRC2 BGOOD
XPD    VDD   VSS PD  PDI PDB PG PC NX NY PGB PCB NG NC trobi_pd
XCORE  VDD   VSS PG  PC  NX  NX NY trobi_core
XSU    VDDSU VSS PDI PDB PC  NX NY SU NG PGB PCB trobi_startup
XBANK  VDD   VSS PDI PG PC PGB PCB NG NC SNK1 SNK2 SNK3 SNK4 SRC1 SRC2 trobi_bank
XBGOOD VDD   VSS PDI PDB SU  NY PGB PCB BGOOD trobi_bgood
.ends trobi_nets
