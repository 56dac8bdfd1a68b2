* Trobi span bench
* ------------------------------------------------------------------------------------------------
* span.sp: outputs at -40, 27 and 125 C
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice
.include benches/fixture.sp

* --- Parameters ---------------------------------------------------------------------------------
.csparam t1=4.7u
.csparam tstop=5.2u

* --- Force --------------------------------------------------------------------------------------
* The corner's process and supply, three temperatures in one deck
Vsup  vsup 0 dc {vdd} pwl(0 0 100n 0 200n {vdd})
Vpdin pdin 0 0

* --- DUT ----------------------------------------------------------------------------------------
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- Control ------------------------------------------------------------------------------------
.control
save i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
* Plots tran1 (-40 C), tran2 (27 C), tran3 (125 C)
option temp=-40
tran 2n $&tstop
option temp=27
tran 2n $&tstop
option temp=125
tran 2n $&tstop
foreach out vm_snk1 vm_snk2 vm_snk3 vm_snk4 vm_src1 vm_src2
  setplot tran1
  meas tran lo avg i($out) from=$&t1 to=$&tstop
  setplot tran2
  meas tran mid avg i($out) from=$&t1 to=$&tstop
  setplot tran3
  meas tran hi avg i($out) from=$&t1 to=$&tstop
  let mx = max(max(tran1.lo, tran2.mid), tran3.hi)
  let mn = min(min(tran1.lo, tran2.mid), tran3.hi)
  let span = 100*(mx - mn)/tran2.mid
  let a = tran1.lo*1e6
  let b = tran2.mid*1e6
  let c = tran3.hi*1e6
  echo "iout_m40_ua = $&a"
  echo "iout_27_ua = $&b"
  echo "iout_125_ua = $&c"
  echo "span_pct = $&span"
end
.endc
.end
