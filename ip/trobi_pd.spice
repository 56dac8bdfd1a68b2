* ------------------------------------------------------------------------------------------------
* trobi_pd.spice: power-down input buffer and rail clamps
* ------------------------------------------------------------------------------------------------
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W+0.29), one finger

.subckt trobi_pd VDD VSS PD PDI PDB PG PC NX NY PGB PCB NG NC

* --- Input buffer -------------------------------------------------------------------------------
* Schmitt trigger, PD to PDS
* PD drives only this input, so that no other net hangs on the pin and a slow edge gives one clean
* transition. Kit logic devices (pfet_01v8_hvt, nfet_01v8, L=0.15), because an lvt PMOS here leaks
* far over the power-down budget at ff_hot with PD high.
XSP1  SPA PD  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XSP2  PDS PD  SPA VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
* Hysteresis feedback, each stack's middle node to the far rail (XSP3, XSN3)
XSP3  SPA PDS VSS VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1  SNA PD  VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
XSN2  PDS PD  SNA VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58
XSN3  SNA PDS VDD VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Pulse stretcher, PDS to PDB
* SB rises with PD at once and falls through the XSBN stack, so that the blocks see a power-down of
* 76 ns (ff, -40 C, 1.98 V) to 157 ns (ss_cold) after a 5 ns pulse, through the Schmitt trigger
* below. A pulse of a few ns then ends in a whole restart.
* Shorter internal pulses left the rails half discharged and the start-up's kicks drove the outputs
* up to 155 % over their final.
XSBP  SB  PDS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XSBN1 SB   PDS SB1  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBN2 SB1  PDS SB2  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBN3 SB2  PDS SB3  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBN4 SB3  PDS SB4  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBN5 SB4  PDS SB5  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBN6 SB5  PDS VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBC  SB  VSS           sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Slow Schmitt trigger SB to PDB, slow inverter PDB to PDI
* The hysteresis turns an SB that a runt PD pulse lifts only part of the way into either no power-down
* or a whole one; a plain inverter there gave a 40 ns runt on PDB that opened the PMOS clamps alone.
* L=1 gives the clamp gates edges of a few ns. With L=0.15 the source switches and the NC clamp cut
* in within 0.5 ns, and the cascodes' channel charge came out of the pins as a 1 ns spike of up to
* 100 % at the start of every power-down.
XBP1  BPA SB  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XBP2  PDB SB  BPA VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
* Hysteresis feedback to the far rail, as in the input trigger (XBP3, XBN3)
XBP3  BPA PDB VSS VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN1  BNA SB  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN2  PDB SB  BNA VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN3  BNA PDB VDD VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XIP   PDI PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XIN   PDI PDB VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- Rail clamps --------------------------------------------------------------------------------
* In power-down each rail is held at the level where its generator draws nothing, so that every
* branch from VDD to VSS holds an off device. PC and PCB clamp to VDD, not VSS: their generators
* are PMOS diodes, which a VSS clamp would turn into paths of tens of uA. A dead cascode gate at
* start is cleared by the start-up's MS2 (PC) and by the bank's own PCB generator.

* Clamps to VDD, gate PDB
* Standard VT, because an lvt clamp leaks into its rail at ff_hot while running. At VSG = VDD a
* pfet_01v8 of W=1 L=0.5 still pulls a rail through its pF within 100 ns.
XCPG  PG  PDB VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XCPC  PC  PDB VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XCPGB PGB PDB VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XCPCB PCB PDB VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
* Clamps to VSS, gate PDI
XCNX  NX  PDI VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XCNY  NY  PDI VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XCNG  NG  PDI VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XCNC  NC  PDI VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- Wire loads ---------------------------------------------------------------------------------
* Estimated, until the block is drawn and extracted
CW_PDI PDI VSS 20f
CW_PDB PDB VSS 20f
.ends trobi_pd
