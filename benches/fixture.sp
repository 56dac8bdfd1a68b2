* ------------------------------------------------------------------------------------------------
* fixture.sp: surroundings of Trobi in the whole-circuit benches
* ------------------------------------------------------------------------------------------------
* Included after the deck's own sources

* --- Supply -------------------------------------------------------------------------------------
* 1 Ohm source resistance, 100 pF of decoupling at the IP's pins
Rsup vsup vddi  1
Cdec vddi 0     100p
* Start-up supply through Vmsu, so that I(Vmsu) is the start-up branch's current
Vmsu vddi vddsu 0

* Consumers' supply
* It follows the IP's supply, as on a power-gated island. It also feeds the PD driver and the flag's
* load, so that I(Vsup) holds only the IP's own currents.
Econs vcons 0 vsup 0 1

* --- PD driver ----------------------------------------------------------------------------------
* Kit buffer on the consumers' supply, for real edges and a real source impedance
Xpdbuf pdin 0 0 vcons vcons pd sky130_fd_sc_hd__buf_1

* --- Output loads -------------------------------------------------------------------------------
* Every ammeter (Vm_*) reads the delivered current as positive.

* Sinks, each into a consumer's input mirror
* A pfet_01v8_lvt diode W=40 L=1 on the consumers' supply, because its VSG stays at or below 0.85 V
* at ss_cold and leaves the cascoded sinks their headroom.
Xcs1    cs1  cs1  vcons vcons sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcs2    cs2  cs2  vcons vcons sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcs3    cs3  cs3  vcons vcons sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcs4    cs4  cs4  vcons vcons sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Vm_snk1 cs1  snk1 0
Vm_snk2 cs2  snk2 0
Vm_snk3 cs3  snk3 0
Vm_snk4 cs4  snk4 0
* Sources, each into an nfet_01v8 diode W=4 L=1
Xcd1    cd1  cd1  0     0     sky130_fd_pr__nfet_01v8     w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
Xcd2    cd2  cd2  0     0     sky130_fd_pr__nfet_01v8     w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
Vm_src1 src1 cd1  0
Vm_src2 src2 cd2  0

* Flag, a kit inverter plus 20 fF of wire
Xbgload bgood 0 0 vcons vcons bgoodb sky130_fd_sc_hd__inv_1
Cbg     bgood 0 20f
