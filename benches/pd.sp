* Trobi power-down bench: the whole circuit starts from a 100 ns ramp, runs 5 us, and PD goes high;
* the currents are averaged over the last 5 us of 25 us in power-down, once the rails have settled.
* Prints the supply current (ipd_na) and the magnitude of each output's current (iout_pd_na, six
* values), both in nA.

* --- include
.include ip/trobi_nets.spice
.include benches/fixture.sp

* --- parameters
.param tpdon=5.2u
.csparam t1={tpdon+20u}
.csparam tstop={tpdon+25u}

* --- force
Vsup  vsup 0 dc {vdd} pwl(0 0 100n 0 200n {vdd})
Vpdin pdin 0 pwl(0 0 {tpdon} 0 {tpdon+1n} {vdd})

* --- DUT
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- control
.control
save i(vsup) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
tran 5n $&tstop
meas tran a_sup avg i(vsup) from=$&t1 to=$&tstop
let ipd = -a_sup*1e9
echo "ipd_na = $&ipd"
foreach out vm_snk1 vm_snk2 vm_snk3 vm_snk4 vm_src1 vm_src2
  meas tran pd_$out avg i($out) from=$&t1 to=$&tstop
  let x = abs(pd_$out)*1e9
  echo "iout_pd_na = $&x"
end
.endc
.end
