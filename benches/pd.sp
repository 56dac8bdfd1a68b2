* Trobi power-down bench
* ------------------------------------------------------------------------------------------------
* pd.sp: supply and output currents in power-down
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice
.include benches/fixture.sp

* --- Parameters ---------------------------------------------------------------------------------
.param tpdon=5.2u
.csparam tstop={tpdon+5u}

* --- Force --------------------------------------------------------------------------------------
Vsup  vsup 0 dc {vdd} pwl(0 0 100n 0 200n {vdd})
Vpdin pdin 0 dc {vdd} pwl(0 0 {tpdon} 0 {tpdon+1n} {vdd})

* --- DUT ----------------------------------------------------------------------------------------
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- Control ------------------------------------------------------------------------------------
.control
save i(vsup) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2) v(vddi) v(xdut.pdi) v(xdut.su)

* Running, then power-down
tran 5n $&tstop

* Settled power-down
* A node fed only by leakage reads wrong at the end of a transient, so the figures come from the
* operating point with PD high, once PDI high, SU low and every output below 10 nA confirm it.
op
let confirmed = 1
if v(xdut.pdi) < 0.9*v(vddi)
  let confirmed = 0
end
if v(xdut.su) > 0.1
  let confirmed = 0
end
foreach out vm_snk1 vm_snk2 vm_snk3 vm_snk4 vm_src1 vm_src2
  if abs(i($out)) > 10n
    let confirmed = 0
  end
end
if confirmed = 0
  echo "pd: the operating point is not the power-down state, so it gives no figure"
  quit 1
end
let ipd = -i(vsup)*1e9
echo "ipd_na = $&ipd"
foreach out vm_snk1 vm_snk2 vm_snk3 vm_snk4 vm_src1 vm_src2
  let x = abs(i($out))*1e9
  echo "iout_pd_na = $&x"
end
.endc
.end
