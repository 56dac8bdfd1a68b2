* Trobi power-down release bench
* ------------------------------------------------------------------------------------------------
* pdrelease.sp: release from power-down, or a short pulse
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice
.include benches/fixture.sp
.include benches/prebias.sp
.include benches/nodesets.sp

* --- Parameters ---------------------------------------------------------------------------------
* tpulse = 0: steady supply, PD held from the start with core and bank prebiased off, released at
* 1.5 us. tpulse > 0: PD pulsed high for tpulse after 5 us of running, so that a short power-down
* finds the start-up's storage node as the running state left it.
.param tmax=1n tpulse=0
.param run={tpulse > 0 ? 1 : 0}
.param tpdon={tpulse > 0 ? 5.2u : 0.5u}
.param trel={tpulse > 0 ? 5.2u + tpulse : 1.5u}
.param v0={tpulse > 0 ? 0 : vdd}
.param p0={tpulse > 0 ? 0 : vdd}
.csparam tbegin={trel}
.csparam tfinal={trel}
.csparam tstop={trel+4u}
.csparam tmaxc={tmax}

* --- Force --------------------------------------------------------------------------------------
Vsup  vsup 0 dc {vdd} pwl(0 {v0} 100n {v0} 200n {vdd})
Vpdin pdin 0 dc 0 pwl(0 {p0} {tpdon} {p0} {tpdon+1n} {vdd} {trel} {vdd} {trel+1n} 0)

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
