* Trobi brownout bench
* ------------------------------------------------------------------------------------------------
* brownout.sp: supply collapse or dip from the running state
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice
.include benches/fixture.sp
.include benches/nodesets.sp

* --- Parameters ---------------------------------------------------------------------------------
* A collapse is vlow = 0, a dip vlow = 1.0 V. meta.txt gets t_begin (the fall begins) and t_final
* (the supply is final again), so the flag lead is taken from the first rise after the fall began.
.param tdown=2u vlow=0 tmax=1n
.param tfall=5.2u
.param tback={tfall+100n+tdown}
.csparam tbegin={tfall}
.csparam tfinal={tback+100n}
.csparam tstop={tback+100n+4u}
.csparam tmaxc={tmax}

* --- Force --------------------------------------------------------------------------------------
Vsup  vsup 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} {tfall} {vdd} {tfall+100n} {vlow} {tback} {vlow} {tback+100n} {vdd})
Vpdin pdin 0 0

* --- DUT ----------------------------------------------------------------------------------------
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- Control ------------------------------------------------------------------------------------
.control
save v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
op
write final.raw i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
tran 1n $&tstop 0 $&tmaxc
write tran.raw v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
echo "t_begin = $&tbegin" > meta.txt
echo "t_final = $&tfinal" >> meta.txt
.endc
.end
