* Trobi function bench
* ------------------------------------------------------------------------------------------------
* function.sp: IP top through power-up, power-down and release
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice
.include ip/trobi.spice
.include benches/fixture.sp

* --- Parameters ---------------------------------------------------------------------------------
* 100 ns ramp, then 6 us running, 6 us in power-down and 6 us after release
.param ton=6.2u tpd=6u trun=6u
.csparam ta={ton}
.csparam tb={ton+tpd}
.csparam tc={ton+tpd+trun}
.csparam ta0={ton-0.2u}
.csparam tb0={ton+tpd-0.2u}
.csparam tc0={ton+tpd+trun-0.2u}

* --- Force --------------------------------------------------------------------------------------
Vsup  vsup 0 dc {vdd} pwl(0 0 100n 0 200n {vdd})
Vpdin pdin 0 pwl(0 0 {ton} 0 {ton+1n} {vdd} {ton+tpd} {vdd} {ton+tpd+1n} 0)

* --- DUT ----------------------------------------------------------------------------------------
* The top ties VDDSU inside, so the ammeter Vmsu carries nothing.
Xdut vddi 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi

* --- Control ------------------------------------------------------------------------------------
.control
save v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
tran 2n $&tc 0 5n
foreach out vm_snk1 vm_snk2 vm_snk3 vm_snk4 vm_src1 vm_src2
  meas tran e_$out avg i($out) from=$&tc0 to=$&tc
  let x = e_$out*1e6
  echo "iout_ua = $&x"
end
meas tran bg_a avg v(bgood) from=$&ta0 to=$&ta
meas tran vd_a avg v(vddi)  from=$&ta0 to=$&ta
meas tran bg_b avg v(bgood) from=$&tb0 to=$&tb
meas tran vd_b avg v(vddi)  from=$&tb0 to=$&tb
meas tran bg_c avg v(bgood) from=$&tc0 to=$&tc
meas tran vd_c avg v(vddi)  from=$&tc0 to=$&tc
let run1 = 100*bg_a/vd_a
let run2 = 100*bg_c/vd_c
let pdp = 100*bg_b/vd_b
echo "bgood_run_pct = $&run1"
echo "bgood_run_pct = $&run2"
echo "bgood_pd_pct = $&pdp"
write tran.raw v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
.endc
.end
