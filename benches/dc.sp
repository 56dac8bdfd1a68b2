* Trobi dc bench
* ------------------------------------------------------------------------------------------------
* dc.sp: running currents and settled start-up branch current
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice
.include benches/fixture.sp
.include benches/nodesets.sp

* --- Parameters ---------------------------------------------------------------------------------
.param tdel=100n tramp=100n
.csparam tstop={tdel+tramp+5u}
.csparam t1={tdel+tramp+4.5u}

* --- Force --------------------------------------------------------------------------------------
Vsup  vsup 0 dc {vdd} pwl(0 0 {tdel} 0 {tdel+tramp} {vdd})
Vpdin pdin 0 0

* --- DUT ----------------------------------------------------------------------------------------
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- Control ------------------------------------------------------------------------------------
.control
save i(vsup) i(vmsu) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
save v(xdut.su)
tran 2n $&tstop

* Outputs and quiescent current, end of run
foreach out vm_snk1 vm_snk2 vm_snk3 vm_snk4 vm_src1 vm_src2
  meas tran run_$out avg i($out) from=$&t1 to=$&tstop
  let x = run_$out*1e6
  echo "iout_ua = $&x"
end
meas tran run_sup avg i(vsup) from=$&t1 to=$&tstop
let iq = (-run_sup - run_vm_src1 - run_vm_src2)*1e6
echo "iq_ua = $&iq"

* Operating point, confirmed as the running state
op
let confirmed = 1
if v(xdut.su) > 0.1
  let confirmed = 0
end
foreach out vm_snk1 vm_snk2 vm_snk3 vm_snk4 vm_src1 vm_src2
  let off = abs(i($out)/tran1.run_$out - 1)
  if off > 0.01
    let confirmed = 0
  end
end
if confirmed = 0
  echo "dc: the operating point is not the running state, so it gives no figure"
  quit 1
end

* Start-up branch, settled
let ist = i(vmsu)*1e9
echo "istart_na = $&ist"

.endc
.end
