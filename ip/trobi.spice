* trobi: the IP's top. One instance of the wiring with the start-up on the main supply. Hand-written.
*
* Ports: VDD VSS PD SNK1 SNK2 SNK3 SNK4 SRC1 SRC2 BGOOD
*   PD     in   power-down, active high, 1.8 V CMOS
*   SNK1-4 in   10 uA sinks (current into the pin), cascoded NMOS
*   SRC1-2 out  10 uA sources (current out of the pin), cascoded PMOS
*   BGOOD  out  bias good, CMOS, high once every output is within 5 % of final; low in power-down

.subckt trobi VDD VSS PD SNK1 SNK2 SNK3 SNK4 SRC1 SRC2 BGOOD
XNETS VDD VDD VSS PD SNK1 SNK2 SNK3 SNK4 SRC1 SRC2 BGOOD trobi_nets
.ends trobi
