* Trobi start-up bench
* ------------------------------------------------------------------------------------------------
* startup.sp: supply ramp from 0 V with core and bank off
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice
.include benches/fixture.sp
.include benches/prebias.sp
.include benches/nodesets.sp

* --- Parameters ---------------------------------------------------------------------------------
.param tramp=100n tmax=1n tdel=100n
.csparam tbegin={tdel}
.csparam tfinal={tdel+tramp}
.csparam tstop={tdel+tramp+4u}
.csparam tmaxc={tmax}

* --- Force --------------------------------------------------------------------------------------
Vsup  vsup 0 dc {vdd} pwl(0 0 {tdel} 0 {tdel+tramp} {vdd})
Vpdin pdin 0 0

* --- DUT ----------------------------------------------------------------------------------------
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- Control ------------------------------------------------------------------------------------
* final.raw holds the running operating point at the final supply, from the nodesets.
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
