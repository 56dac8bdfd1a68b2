* Trobi dc bench: running currents, confirmed operating point, margins
* ------------------------------------------------------------------------------------------------

* --- include
.include ip/trobi_nets.spice
.include benches/fixture.sp
.include benches/nodesets.sp

* --- parameters
.param tdel=100n tramp=100n
.csparam tstop={tdel+tramp+5u}
.csparam t1={tdel+tramp+4.5u}

* --- force
Vsup  vsup 0 dc {vdd} pwl(0 0 {tdel} 0 {tdel+tramp} {vdd})
Vpdin pdin 0 0

* --- DUT
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- control
.control
save i(vsup) i(vmsu) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
save v(vddi) v(xdut.su) v(xdut.pg) v(xdut.ny) v(xdut.nx) v(xdut.pgb)
save v(snk1) v(snk2) v(snk3) v(snk4) v(src1) v(src2)
tran 2n $&tstop

* outputs and quiescent current at the end of the run
foreach out vm_snk1 vm_snk2 vm_snk3 vm_snk4 vm_src1 vm_src2
  meas tran run_$out avg i($out) from=$&t1 to=$&tstop
  let x = run_$out*1e6
  echo "iout_ua = $&x"
end
meas tran run_sup avg i(vsup) from=$&t1 to=$&tstop
let iq = (-run_sup - run_vm_src1 - run_vm_src2)*1e6
echo "iq_ua = $&iq"

* operating point: must be the running state (outputs within 1 % of the run's, SU low)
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

* start-up branch, settled
let ist = i(vmsu)*1e9
echo "istart_na = $&ist"

* core stacks, V
let vdd_op = v(vddi)
let m_diode = v(xdut.pg) - v(xdut.ny) - abs(@m.xdut.xcore.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_out = vdd_op - v(xdut.nx) - abs(@m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - abs(@m.xdut.xcore.xmp2c.msky130_fd_pr__pfet_01v8[vdsat])
echo "margin_core_diode_v = $&m_diode"
echo "margin_core_out_v = $&m_out"

* compliance, V: each output against its first unit's two saturation voltages
foreach out snk1 snk2 snk3 snk4
  let m = v($out) - abs(@m.xdut.xbank.x{$out}_u1.xm.msky130_fd_pr__nfet_01v8[vdsat]) - abs(@m.xdut.xbank.x{$out}_u1.xc.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_{$out}_v = $&m"
end
foreach out src1 src2
  let m = vdd_op - v($out) - abs(@m.xdut.xbank.x{$out}_u1.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - abs(@m.xdut.xbank.x{$out}_u1.xc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_{$out}_v = $&m"
end

* saturation margins, mV: VDS - VDSsat of each main device and output-side cascode
foreach dev xcore.xmn1 xcore.xmn2
  let m = 1e3*(abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  echo "sat_margin_mv = $&m"
  echo "dc: saturation margin of {$dev}: $&m mV"
end
foreach dev xcore.xmnf xcore.xmn3 xbank.xnd_u1.xm xbank.xnd_u2.xm xbank.xnf_u1.xm xbank.xnf_u1.xc xbank.xnf_u2.xm xbank.xnf_u2.xc xbank.xnf_u3.xm xbank.xnf_u3.xc xbank.xnf_u4.xm xbank.xnf_u4.xc xbank.xsnk1_u1.xm xbank.xsnk1_u1.xc xbank.xsnk1_u2.xm xbank.xsnk1_u2.xc xbank.xsnk2_u1.xm xbank.xsnk2_u1.xc xbank.xsnk2_u2.xm xbank.xsnk2_u2.xc xbank.xsnk3_u1.xm xbank.xsnk3_u1.xc xbank.xsnk3_u2.xm xbank.xsnk3_u2.xc xbank.xsnk4_u1.xm xbank.xsnk4_u1.xc xbank.xsnk4_u2.xm xbank.xsnk4_u2.xc
  let m = 1e3*(abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "sat_margin_mv = $&m"
  echo "dc: saturation margin of {$dev}: $&m mV"
end
foreach dev xcore.xmp1 xcore.xmp2 xbank.xmpf xbank.xpd_u1.xm xbank.xpd_u2.xm xbank.xpd_u3.xm xbank.xpd_u4.xm xbank.xsrc1_u1.xm xbank.xsrc1_u1.xc xbank.xsrc1_u2.xm xbank.xsrc1_u2.xc xbank.xsrc2_u1.xm xbank.xsrc2_u1.xc xbank.xsrc2_u2.xm xbank.xsrc2_u2.xc
  let m = 1e3*(abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "sat_margin_mv = $&m"
  echo "dc: saturation margin of {$dev}: $&m mV"
end
foreach dev xcore.xmp2c xbank.xmpfc
  let m = 1e3*(abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "sat_margin_mv = $&m"
  echo "dc: saturation margin of {$dev}: $&m mV"
end

* diode-side cascodes: error of the mirror each protects, %
let e_core = 100*abs(@m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] - 1)
let e_src = 100*abs(@m.xdut.xbank.xsrc1_u1.xm.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xdut.xbank.xpd_u1.xm.msky130_fd_pr__pfet_01v8_lvt[id] - 1)
let e_snk = 100*abs(@m.xdut.xbank.xsnk1_u1.xm.msky130_fd_pr__nfet_01v8[id]/@m.xdut.xbank.xnd_u1.xm.msky130_fd_pr__nfet_01v8[id] - 1)
echo "mirror_err_pct = $&e_core"
echo "mirror_err_pct = $&e_src"
echo "mirror_err_pct = $&e_snk"
echo "dc: mirror errors, core $&e_core, sources $&e_src, sinks $&e_snk %"
.endc
.end
