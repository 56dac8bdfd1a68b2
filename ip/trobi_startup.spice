* ------------------------------------------------------------------------------------------------
* trobi_startup.spice: start-up injector, cut off by the core's current
* ------------------------------------------------------------------------------------------------
* VDD is the block's own supply pin (VDDSU in trobi_nets), so that its current can be measured
* apart.
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W+0.29), one finger

.subckt trobi_startup VDD VSS PDI PDB PC NX NY SU NG PGB PCB

* --- Pull-up stack ------------------------------------------------------------------------------
* Twelve lvt devices in series from VDD to SB, gates on NX. With the core off NX is at VSS and the
* stack conducts at full VSG, so no zero-current state survives at DC. Once the core runs NX sits
* about 1 V up, and the stack's current falls to 0.01 to 29 nA over every corner, supply and
* temperature (dc bench).
XST1  ST1  NX  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XST2  ST2  NX  ST1  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XST3  ST3  NX  ST2  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XST4  ST4  NX  ST3  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XST5  ST5  NX  ST4  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XST6  ST6  NX  ST5  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XST7  ST7  NX  ST6  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XST8  ST8  NX  ST7  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XST9  ST9  NX  ST8  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XST10 ST10 NX  ST9  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XST11 ST11 NX  ST10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XST12 SB   NX  ST11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* --- Power-down switch and storage --------------------------------------------------------------
* MSW is high VT, to keep its off leakage well under 1 nA at ff_hot. MPRE charges CSB to VDD in
* power-down, and on release CSB's charge lifts SU to about 0.75 VDD whatever the power-down's
* length. MPRE is standard VT, because an lvt precharge leaks into SB, and so through MS3, at
* ff_hot.
XMSW  SU   PDI SB   VDD sky130_fd_pr__pfet_01v8_hvt w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPRE SB   PDB VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCSB  VDD  SB           sky130_fd_pr__cap_mim_m3_1  w=22.4 l=22.4
XCSU  VDD  SU           sky130_fd_pr__cap_mim_m3_1  w=7.5  l=7.5
XMSPD SU   PDI VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* --- Cut-off ------------------------------------------------------------------------------------
* MN1 copy on NY, pulls SU low
XMS3  SU   NY  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=10   l=2    nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58

* --- Injectors ----------------------------------------------------------------------------------
* MS1 only sources, so that MN1 can pull NX to its own level once the loop takes over; a pull-down
* on PG would clamp NY instead. MS1 is lvt so that NX reaches about 0.9 V at ss_cold.
XMS1  VDD  SU  NX   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMS2  PC   SU  VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* Rail kicks
* MK1 follows SU onto NG, and MK3 opens the PGB diode's cascodes. PGB itself is not kicked,
* because a pull-down on PGB drives the sources far above their final current.
XMK1  VDD  SU  NG   VSS sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMK3  PCB  SU  VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* --- SU latch -----------------------------------------------------------------------------------
* The inverter trips near an NMOS threshold (0.54 to 0.65 V over corners), below what CSU alone
* leaves on SU after a supply collapse at ss_cold. MLU then holds SU high with 0.76 to 2.4 uA until
* MS3, at least four times stronger, pulls it down as the core comes up.
XMLN  SUN  SU  VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMLP  SUN  SU  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLU  SU   SUN VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=8    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* No wire loads here: the extracted layout carries them
.ends trobi_startup
