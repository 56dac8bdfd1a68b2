* Trobi DC start bench
* ------------------------------------------------------------------------------------------------
* dcstart.sp: core forced off with the supply present
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice
.include benches/fixture.sp
.include benches/nodesets.sp

* --- Parameters ---------------------------------------------------------------------------------
.param tstop=200u
.csparam tstopc={tstop}

* --- Force --------------------------------------------------------------------------------------
Vsup  vsup 0 dc {vdd}
Vpdin pdin 0 0

* Off state
* Core and bank off and SU low, held for the initial operating point only (no uic) and released at
* t = 0, so that nothing else moves.
.ic v(xdut.nx)=0 v(xdut.ny)=0 v(xdut.pg)={vdd} v(xdut.pc)={vdd} v(xdut.ng)=0 v(xdut.nc)=0
+ v(xdut.pgb)={vdd} v(xdut.pcb)={vdd} v(xdut.su)=0

* --- DUT ----------------------------------------------------------------------------------------
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- Control ------------------------------------------------------------------------------------
.control
save v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2) v(xdut.su)
op
write final.raw i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
tran 10n $&tstopc 0 100n
write tran.raw v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2) v(xdut.su)
echo "t_begin = 0" > meta.txt
echo "t_final = 0" >> meta.txt
.endc
.end
