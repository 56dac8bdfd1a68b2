* trobi_startup: start-up injector of the core, cut off by the core's own current.
*
* SU is high whenever the core is not running. While SU is high, MS1 lifts the core's node NX (the
* follower's gate) and MS2 pulls the cascode gate PC down (a dead cascode gate would deadlock the
* start), and three kick devices pull the bank's rails out of their off state: MK1 pulls the sink rail NG up, MK2 and MK3 pull
* the source rail PGB and its cascode gate PCB down. MS3, a replica of the core's reference device on
* NY, sinks microamps once the core runs and holds SU low against the pull-ups; the stack's running
* current is all this block draws.
*
* SU pull-up: a long grounded-gate PMOS stack from VDD to SB, then the power-down switch MSW into SU.
* Two capacitors from VDD keep SU with the supply: CSU on SU, so SU follows any supply ramp, and CSB
* on SB, so SU jumps high when power-down is released. In power-down MPRE charges SB to VDD at once
* (the stack alone, at tens of nA, would need microseconds), MSW isolates SB, and MSPD holds SU low.
* On release SB's charge shares onto SU: V(SU) = VDD*CSB/(CSB + SU's other load) is about 0.75 VDD
* whatever the length of the power-down.
*
* SU latch: the inverter MLN/MLP on SU drives SUN, the gate of a current-limited pull-up MLU into SU.
* Once SU passes the inverter's trip point (0.54 to 0.65 V), MLU takes it close to VDD and holds it
* there until MS3 sinks more than MLU's 0.76 to 2.4 uA, so SU's level no longer depends on how much
* charge the capacitors brought. MS3 carries 7.8 to 12.4 uA at the operating point, so the latch snaps
* low as the core comes up; with SU low, SUN is at VDD and MLU is off: no running current.
* Failure met without it (brownout bench, supply to 0 V in 100 ns for 2 or 20 us): as VDD fell, CSU
* dragged SU to about -0.58 V, where the junctions on SU clamp it and its charge is lost (it had crept
* back only to -0.22 V after 20 us at ss_cold). On the return SU reached only 0.92 V at ss_cold, MS1
* lifted NX to 0.42 V, the core started 1.1 to 1.6 us after the supply was final, and the outputs
* settled 2.28 to 2.70 us after it. With the latch SU crosses the trip point within the 100 ns ramp,
* reaches 1.2 to 1.3 V within 0.2 us of the supply's end (ss_cold and tt), and the outputs settle in
* 1.28 to 1.33 us at ss_cold (1.10 to 1.62 us over the five corners; simulated). The flag's stored
* charge in a collapse is the flag block's to discharge.
*
* Ports: VDD VSS PDI PDB PC NX NY SU NG PGB PCB
*   VDD is the start-up's own supply (VDDSU of trobi_nets), so its current is the start-up branch's.
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W+0.29) for one finger.

.subckt trobi_startup VDD VSS PDI PDB PC NX NY SU NG PGB PCB

* Pull-up stack: 12 grounded-gate pfet_01v8_lvt, W=0.42 L=20 each (240 um in all), sized for at most
* 60 nA at ff, -40 C, 1.98 V (a grounded-gate PMOS peaks cold); the dc bench's startup_branch grid
* gave 7.6 to 16.3 nA for the whole block over all corners, supplies and temperatures.
XST1  ST1  NX   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST2  ST2  NX   ST1  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST3  ST3  NX   ST2  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST4  ST4  NX   ST3  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST5  ST5  NX   ST4  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST6  ST6  NX   ST5  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST7  ST7  NX   ST6  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST8  ST8  NX   ST7  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST9  ST9  NX   ST8  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST10 ST10 NX   ST9  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST11 ST11 NX   ST10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST12 SB   NX   ST11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Power-down switch at the stack's bottom: on while PDI is low. High-VT and 1 um long, so that it leaks
* well under 1 nA when off at ff_hot (an lvt switch leaked 9 nA through MPRE); on release it sees
* VSG = VDD and shares CSB's charge within 20 ns (W=0.42 L=1 took 300 ns at ss_cold).
XMSW  SU   PDI  SB  VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Precharge of SB in power-down (PDB low): charges CSB to VDD within tens of ns. Standard VT: an lvt
* device here leaked about 130 nA into SB (and so through MS3) while running at ff_hot.
XMPRE SB   PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Storage capacitor on SB, 1 pF kit MIM from VDD: its charge lifts SU on release to about 0.75 VDD
* against SU's other 0.3 pF (CSU, gates, junctions); 300 fF gave only 0.49 VDD at ss_cold, too little
* to turn MS1 on hard.
XCSB  VDD  SB   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* Ramp-following capacitor on SU, about 120 fF kit MIM from VDD.
XCSU  VDD  SU   sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
* SU held low in power-down.
XMSPD SU   PDI  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cut-off: replica of MN1 (same W/L) on NY. It sinks about 10 uA at the operating point, 150 times the
* stack's current, so SU sits within millivolts of VSS once the core runs, and it pulls SU down in
* well under 100 ns once NY passes about 0.35 V.
XMS3  SU   NY   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Injectors. MS1, a follower from VDD, lifts MN2's gate NX to SU - VT while SU is high: MN2 then
* pushes current into R1 and pulls the mirror gate PG down, and the loop takes over. It only sources,
* so MN1 can pull NX to its own level; a pull-down on PG instead (W/L 8) clamped PG, and with it NY,
* near 0.13 V at ss_cold, and the start never finished. MS2 pulls the cascode gate PC down (DR-6).
* MS1 is lvt, so that NX reaches about 0.9 V from SU at ss_cold (a standard-VT follower gave 0.6 V
* and a 0.5 us start); once the core runs its gate is at VSS and its source at NX, 1 V below: off.
* MS2 is standard VT, so that with SU at VSS it leaks picoamps into PC.
XMS1  VDD  SU   NX  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2  PC   SU   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Kicks of the bank's rails while SU is high. MK1 is a follower from VDD: NG rises at most to SU - VT
* and the kick ends as SU falls. MK2 pulls the large PGB rail down and MK3 its cascode gate PCB, so that
* when the kick ends the PGB diode conducts at once through an open cascode and PGB rises to its own
* level (with PGB kicked alone, PCB held the diode's cascode nearly off and PGB stayed at VSS for
* 0.3 us after the kick). W/L 8: the rails carry several pF of unit gates, which their own 10 and
* 20 uA slew at only a few V/us.
XMK1  VDD  SU   NG  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK3  PCB  SU   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Latch. MLN/MLP: inverter with its trip point near an NMOS threshold (0.58 V at ss, -40 C, 1.62 V;
* 0.54 to 0.65 V over ss/tt/ff and -40/27/125 C, simulated), well below the 0.92 V that CSU alone gives
* SU after a collapse at ss_cold. A wide standard-VT NMOS against a weak long PMOS sets that point;
* standard VT, since MLN is off with SU at VSS while the core runs and in power-down.
XMLN  SUN  SU   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP  SUN  SU   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MLU: the latch's pull-up, long to limit its current to 0.76 uA at ss, -40 C, 1.62 V and 2.4 uA at its
* worst point, ff, -40 C, 1.98 V (VSD = VDD/2, simulated), so that MS3 overpowers it at least four
* times at the operating point (4.6 times at ff, 125 C, 1.98 V) and SU falls as the core comes up.
* 0.76 uA lifts SU's load (about 0.25 pF, estimated) by its last 0.4 V in about 0.15 us at ss_cold.
* Off (VSG = 0) while the core runs and in power-down: pfet_01v8, picoamps.
XMLU  SU   SUN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wiring capacitance comes from the extracted layout (layout/trobi.tcl), not from this file.
.ends trobi_startup
