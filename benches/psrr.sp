* Trobi supply rejection bench
* ------------------------------------------------------------------------------------------------
* psrr.sp: output current against the IP's supply, small signal
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice
.include benches/fixture.sp
.include benches/nodesets.sp

* --- Parameters ---------------------------------------------------------------------------------
.csparam vddc={vdd}

* --- Force --------------------------------------------------------------------------------------
* Vripple moves the IP's VDD and VDDSU alone. The consumers' supply stays quiet, so that each
* figure is the IP's own rejection and not its pins following their consumers.
Vsup    vsup 0    dc {vdd}
Vpdin   pdin 0    0
Vripple vdut vddi dc 0 ac 1

* --- DUT ----------------------------------------------------------------------------------------
Xdut vdut vdut 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- Control ------------------------------------------------------------------------------------
* Each figure is 20 log10 of (dI/I)/(dV/V), the relative change of an output's current over the
* relative change of the supply: -40 dB is 1 % of current for 100 % of supply.
.control
save i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2) v(xdut.su)

* Operating point, confirmed as the running state
op
if v(xdut.su) > 0.1
  echo "psrr: the operating point is not the running state, so it gives no figure"
  quit 1
end
setplot const
foreach out snk1 snk2 snk3 snk4 src1 src2
  let idc_$out = op1.i(vm_$out)
  if idc_$out < 5u
    echo "psrr: $out below 5 uA, so the run gives no figure"
    quit 1
  end
end
setplot op1

* Sweep, then the three frequencies of each output
ac dec 20 100 100meg
foreach out snk1 snk2 snk3 snk4 src1 src2
  let rel = db(mag(i(vm_$out))*$&vddc/idc_$out)
  meas ac at_1k_$out find rel at=1k
  meas ac at_1m_$out find rel at=1meg
  meas ac at_10m_$out find rel at=10meg
  let f1 = at_1k_$out
  let f2 = at_1m_$out
  let f3 = at_10m_$out
  echo "psrr_1k_db = $&f1"
  echo "psrr_1m_db = $&f2"
  echo "psrr_10m_db = $&f3"
end
.endc
.end
