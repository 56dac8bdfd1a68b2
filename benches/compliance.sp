* Trobi compliance bench
* ------------------------------------------------------------------------------------------------
* compliance.sp: each output swept at its pin, the rest running
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice
.include benches/fixture.sp
.include benches/nodesets.sp

* --- Parameters ---------------------------------------------------------------------------------
.param tramp=100u
.csparam vddc={vdd}
.csparam tstop={2u+tramp}

* --- Force --------------------------------------------------------------------------------------
Vsup  vsup 0 dc {vdd}
Vpdin pdin 0 0

* Pin forces, each behind 1 TOhm until its sweep
* The consumers stay on their pins, so that every pin not swept sits at its consumer's voltage. The
* ammeters Va_* read each pin's own current, positive as delivered.
Va_snk1 snk1 pin_snk1 0
Va_snk2 snk2 pin_snk2 0
Va_snk3 snk3 pin_snk3 0
Va_snk4 snk4 pin_snk4 0
Va_src1 pin_src1 src1 0
Va_src2 pin_src2 src2 0
Rf_snk1 snk1 f_snk1 1T
Rf_snk2 snk2 f_snk2 1T
Rf_snk3 snk3 f_snk3 1T
Rf_snk4 snk4 f_snk4 1T
Rf_src1 src1 f_src1 1T
Rf_src2 src2 f_src2 1T
Vf_snk1 f_snk1 0 dc 0 pwl(0 0 2u 0 {2u+tramp} {vdd})
Vf_snk2 f_snk2 0 dc 0 pwl(0 0 2u 0 {2u+tramp} {vdd})
Vf_snk3 f_snk3 0 dc 0 pwl(0 0 2u 0 {2u+tramp} {vdd})
Vf_snk4 f_snk4 0 dc 0 pwl(0 0 2u 0 {2u+tramp} {vdd})
Vf_src1 f_src1 0 dc 0 pwl(0 0 2u 0 {2u+tramp} {vdd})
Vf_src2 f_src2 0 dc 0 pwl(0 0 2u 0 {2u+tramp} {vdd})

* --- DUT ----------------------------------------------------------------------------------------
Xdut vddi vddsu 0 pd pin_snk1 pin_snk2 pin_snk3 pin_snk4 pin_src1 pin_src2 bgood trobi_nets

* --- Control ------------------------------------------------------------------------------------
.control
save v(snk1) v(snk2) v(snk3) v(snk4) v(src1) v(src2) v(xdut.su)
save i(va_snk1) i(va_snk2) i(va_snk3) i(va_snk4) i(va_src1) i(va_src2)

* Consumers' operating point, confirmed as the running state
* Nominal pin voltages and currents go to the const plot, which every later plot can read.
op
if v(xdut.su) > 0.1
  echo "compliance: the operating point is not the running state, so it gives no figure"
  quit 1
end
setplot const
foreach out snk1 snk2 snk3 snk4 src1 src2
  let vnom_$out = op1.v($out)
  let inom_$out = op1.i(va_$out)
  if inom_$out < 5u
    echo "compliance: $out below 5 uA at its consumer, so it gives no figure"
    quit 1
  end
end
setplot op1

* Sweep, then output resistance at the consumer's voltage
* The pin is ramped over 100 us, slowly enough to stand for a DC sweep (its own capacitance draws
* under 2 pA), because a DC sweep falls back to gmin stepping at every point at the ss and ff
* corners. A sink needs room above VSS: its figure is the last entry into the 1 % band from VSS
* up. A source needs room below VDD: its figure is VDD less the last exit from the band. Beyond
* that point the current must stay in the band to the other rail, else the figure is the whole
* supply.
foreach out snk1 snk2 snk3 snk4 src1 src2
  let vnom = vnom_$out
  set vnom = "$&vnom"
  alter rf_$out = 1m
  tran 100n $&tstop 0 100n
  let dev = 100*(i(va_$out)/inom_$out - 1)
  let edge = 0.99*inom_$out
  if $out eq src1 | $out eq src2
    meas tran tedge when i(va_$out)=edge fall=last
    meas tran devmax max dev from=0 to=tedge
    meas tran devmin min dev from=0 to=tedge
  else
    meas tran tedge when i(va_$out)=edge rise=last
    meas tran devmax max dev from=tedge to=$&tstop
    meas tran devmin min dev from=tedge to=$&tstop
  end
  meas tran vedge find v($out) at=tedge
  if $out eq src1 | $out eq src2
    let need = $&vddc - vedge
  else
    let need = vedge
  end
  if devmax > 1 | devmin < -1.001
    let need = $&vddc
  end
  set need = "$&need"
  set band = "$&devmin to $&devmax"
  alter vf_$out dc = $vnom
  alter vf_$out ac = 1
  ac lin 1 1 1
  let rout = 1e-6/abs(real(i(va_$out)))
  alter vf_$out ac = 0
  alter vf_$out dc = 0
  alter rf_$out = 1T
  echo "compliance_v = $need"
  echo "rout_mohm = $&rout"
  echo "compliance: $out from $vnom V: needs $need V, $&rout MOhm, band $band %"
end
.endc
.end
