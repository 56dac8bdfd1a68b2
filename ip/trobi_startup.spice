* ------------------------------------------------------------------------------------------------
* trobi_startup.spice: start-up injector, cut off by MN1's current
* ------------------------------------------------------------------------------------------------
* VDD is the block's own supply pin (VDDSU in trobi_nets), so that its current can be measured
* apart.
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W+0.29), one finger

.subckt trobi_startup VDD VSS PDI PDB PC NX NY SU NG PGB PCB

* --- Detector -----------------------------------------------------------------------------------
* D is high while MN1's current is short. MS3, a tenth of MN1 on NY, pulls D down against a pull-up
* that no core node can hold off, so the threshold sits at ten times the pull-up's current on MN1.

* Pull-up, twelve long PMOS with gates on VSS
* 26 nA at ss, -40 C, 1.62 V to 80 nA at ff, -40 C, 1.98 V: the threshold on MN1 is 0.26 to
* 0.8 uA, above MN1's 2 pA to 10 nA in every off or partial state and below half its least running
* current.
XPU1  PU1  VSS VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPU2  PU2  VSS PU1  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPU3  PU3  VSS PU2  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPU4  PU4  VSS PU3  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPU5  PU5  VSS PU4  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPU6  PU6  VSS PU5  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPU7  PU7  VSS PU6  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPU8  PU8  VSS PU7  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPU9  PU9  VSS PU8  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPU10 PU10 VSS PU9  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPU11 PU11 VSS PU10 VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPU12 D    VSS PU11 VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* MN1 copy, a tenth
XMS3  D    NY  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=2    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* Supply coupling, about 35 fF
* D follows a supply ramp or the return from a dip, so that the pull-up's microseconds never
* delay a start. MS3 takes it back down in tens of ns if the core kept running.
XCD   VDD  D            sky130_fd_pr__cap_mim_m3_1  w=4    l=4

* Precharge in power-down
* D is set high by any power-down of 2 ns or more, so that every release restarts the core
* whatever state the pulse left.
XMPP  D    PDB VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* --- SU driver ----------------------------------------------------------------------------------
* Inverter, tripping low
* A weak PMOS puts the trip near an NMOS threshold, which the coupled step of a 0.4 V supply
* return still crosses. L=4 keeps the crowbar current of a slow D to about a microamp.
XIDP  DN   D   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XIDN  DN   D   VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* SU = NOR(DN, PDI), held low in power-down
XSP1  SUM  DN  VDD  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XSP2  SU   PDI SUM  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XSN1  SU   DN  VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XSN2  SU   PDI VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* --- Injectors ----------------------------------------------------------------------------------
* MS1 only sources, so that MN1 can pull NX to its own level once the loop takes over; a pull-down
* on PG would clamp NY instead. MS1 is lvt so that NX reaches about 0.9 V at ss_cold.
XMS1  VDD  SU  NX   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMS2  PC   SU  VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* Rail kicks
* MK1 follows SUK onto NG, and MK3 opens the PGB diode's cascodes. PGB itself is not kicked,
* because a pull-down on PGB drives the sources far above their final current.
XMK1  VDD  SUK NG   VSS sky130_fd_pr__nfet_01v8_lvt    w=4    l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMK3  PCB  SU  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* --- NG kick level -------------------------------------------------------------------------------
* SUK sits one MK1 and one sink-unit VGS above VSS, so that the kick stops NG near its running level
* at every corner. A kick that followed SU itself overshot by 165 % at ff_hot_rhigh.
* MKF, a few microamps from SU
XMKF  SUK  VSS SU   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* MK1's twin
XMKD1 SUK  SUK KM   VSS sky130_fd_pr__nfet_01v8_lvt    w=4    l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
* Sink unit's density, W/L = 1
XMKD2 KM   KM  VSS  VSS sky130_fd_pr__nfet_01v8     w=6    l=2    nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
* Off while the core runs
XMKN  SUK  DN  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* No wire loads here: the extracted layout carries them
.ends trobi_startup
