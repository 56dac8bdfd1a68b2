* Trobi power-down release bench. With tpulse = 0 (the default): the supply is steady at vdd, PD is
* held from the start with the core and bank prebiased off (prebias.sp), and PD is released at 1.5 us.
* With tpulse > 0: the circuit starts from a 100 ns supply ramp, runs for 5 us, and PD is pulsed high
* for tpulse before its release, so that a short power-down finds the start-up's storage node as the
* running state left it. Step at most tmax; the run ends 4 us after release. Writes tran.raw,
* final.raw and meta.txt; measure/post.py prints settle_us, flag_us and flag_lead_us.

* --- include
.include ip/trobi_nets.spice
.include benches/fixture.sp
.include benches/prebias.sp
.include benches/nodesets.sp

* --- parameters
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

* --- force
Vsup  vsup 0 dc {vdd} pwl(0 {v0} 100n {v0} 200n {vdd})
Vpdin pdin 0 dc 0 pwl(0 {p0} {tpdon} {p0} {tpdon+1n} {vdd} {trel} {vdd} {trel+1n} 0)

* --- DUT
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- control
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
