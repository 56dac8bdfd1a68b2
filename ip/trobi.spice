* ------------------------------------------------------------------------------------------------
* trobi.spice: IP top, start-up on the main supply
* ------------------------------------------------------------------------------------------------

.subckt trobi VDD VSS PD SNK1 SNK2 SNK3 SNK4 SRC1 SRC2 BGOOD
XNETS VDD VDD VSS PD SNK1 SNK2 SNK3 SNK4 SRC1 SRC2 BGOOD trobi_nets
.ends trobi
