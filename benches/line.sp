* Trobi line bench
* ------------------------------------------------------------------------------------------------
* line.sp: output change from 1.62 to 1.98 V
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice
.include benches/fixture.sp

* --- Parameters ---------------------------------------------------------------------------------
.param vlo=1.62 vhi=1.98
.csparam ta0=4.5u
.csparam ta1=5u
.csparam tb0=19.5u
.csparam tb1=20u

* --- Force --------------------------------------------------------------------------------------
* Start at 1.62 V, sweep to 1.98 V over 10 us and hold, whatever the corner's own supply
Vsup  vsup 0 dc {vlo} pwl(0 0 100n 0 200n {vlo} 5u {vlo} 15u {vhi} 20u {vhi})
Vpdin pdin 0 0

* --- DUT ----------------------------------------------------------------------------------------
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- Control ------------------------------------------------------------------------------------
.control
save i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
tran 5n $&tb1
let k = 0
foreach out vm_snk1 vm_snk2 vm_snk3 vm_snk4 vm_src1 vm_src2
  meas tran lo_$out avg i($out) from=$&ta0 to=$&ta1
  meas tran hi_$out avg i($out) from=$&tb0 to=$&tb1
  let d = 100*abs(hi_$out - lo_$out)/lo_$out
  echo "dline_pct = $&d"
end
.endc
.end
