* Trobi dead-core flag bench
* ------------------------------------------------------------------------------------------------
* deadflag.sp: core at zero current, SU held low, supply present
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice
.include benches/fixture.sp

* --- Parameters ---------------------------------------------------------------------------------
.param tstop=20u
.csparam tstopc={tstop}

* --- Force --------------------------------------------------------------------------------------
Vsup  vsup 0 dc {vdd}
Vpdin pdin 0 0

* Zero-current state
* The rails start where a dead core leaves them, and SU is held at VSS by the bench, as a start-up
* that failed to fire would leave it. The flag must then stay low by its own devices.
.ic v(xdut.nx)=0 v(xdut.ny)=0 v(xdut.pc)={vdd} v(xdut.pg)={vdd} v(xdut.ng)=0 v(xdut.nc)=0
+ v(xdut.pgb)={vdd} v(xdut.pcb)={vdd}
Vsu   xdut.su 0 0

* --- DUT ----------------------------------------------------------------------------------------
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- Control ------------------------------------------------------------------------------------
.control
save v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
tran 5n $&tstopc 0 20n
let iout = max(abs(i(vm_snk1)), abs(i(vm_src1)))
let imax = vecmax(iout)*1e6
let flag = vecmax(v(bgood)/v(vddi))*100
echo "dead_iout_ua = $&imax"
echo "dead_bgood_pct = $&flag"
.endc
.end
