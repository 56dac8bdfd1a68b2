* Trobi forced-state bench
* ------------------------------------------------------------------------------------------------
* forced.sp: start from a forced core state, supply present
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice
.include benches/fixture.sp
.include benches/nodesets.sp

* --- Parameters ---------------------------------------------------------------------------------
* nx, pc, pg: 0 puts the node at VSS, 1 at VDD. NY, SU and the detector node D start at VSS, as
* a running state would leave D.
.param nx=0 pc=1 pg=1 tstop=20u
.csparam tstopc={tstop}

* --- Force --------------------------------------------------------------------------------------
Vsup  vsup 0 dc {vdd}
Vpdin pdin 0 0

* Forced state
* Held for the initial operating point only (no uic) and released at t = 0, so that leakage alone
* would keep it. The bank's nodes are left to that operating point.
.ic v(xdut.nx)={nx*vdd} v(xdut.pc)={pc*vdd} v(xdut.pg)={pg*vdd} v(xdut.ny)=0 v(xdut.su)=0
+ v(xdut.xsu.d)=0

* --- DUT ----------------------------------------------------------------------------------------
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- Control ------------------------------------------------------------------------------------
.control
save v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
op
write final.raw i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
tran 5n $&tstopc 0 20n
write tran.raw v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
echo "t_begin = 0" > meta.txt
echo "t_final = 0" >> meta.txt
.endc
.end
