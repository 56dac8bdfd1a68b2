* ------------------------------------------------------------------------------------------------
* trobi_nets.spice: wiring of the five blocks
* ------------------------------------------------------------------------------------------------
* The start-up's supply is a port of its own (VDDSU), so that a bench can measure the start-up
* branch's current apart from the rest. trobi.spice ties it to VDD. The core's NXG port is joined
* to NX here.

.subckt trobi_nets VDD VDDSU VSS PD SNK1 SNK2 SNK3 SNK4 SRC1 SRC2 BGOOD
XPD    VDD   VSS PD  PDI PDB PG PC NX NY PGB PCB NG NC trobi_pd
XCORE  VDD   VSS PG  PC  NX  NX NY trobi_core
XSU    VDDSU VSS PDI PDB PC  NX NY SU NG PGB PCB trobi_startup
XBANK  VDD   VSS PDI PDB PG PC PGB PCB NG NC SNK1 SNK2 SNK3 SNK4 SRC1 SRC2 trobi_bank
XBGOOD VDD   VSS PDI PDB SU  NY PGB PCB BGOOD trobi_bgood
.ends trobi_nets
