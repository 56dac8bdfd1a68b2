* Trobi dc bench: the whole circuit (trobi_nets, start-up on its own supply) after a 100 ns supply
* ramp, read at the end of 5 us with no step limit. Prints each output (iout_ua, six values), the
* quiescent current less the two delivered sources (iq_ua), the start-up branch's current
* (istart_na), each output's compliance margin, the flag comparator's margins, and the headroom margins of the core's two stacks (in V, 0.1 V wanted at ss_cold),
* and the saturation margins of the core's mirror and cascode devices.

* --- include
.include ip/trobi_nets.spice
.include benches/fixture.sp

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
save i(vsup) i(vmsu) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2) v(vddi)
+ v(xdut.pg) v(xdut.ny) v(xdut.nx) v(xdut.xcore.np1) v(xdut.xcore.np2)
+ @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xmp1c.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xcore.xmp2c.msky130_fd_pr__pfet_01v8[vdsat]
save v(snk1) v(snk2) v(snk3) v(snk4) v(src1) v(src2) v(xdut.pgb)
save @m.xdut.xbank.xsnk1_u1.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbank.xsnk1_u1.xc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbank.xsnk2_u1.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbank.xsnk2_u1.xc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbank.xsnk3_u1.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbank.xsnk3_u1.xc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbank.xsnk4_u1.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbank.xsnk4_u1.xc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbank.xsrc1_u1.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbank.xsrc1_u1.xc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbank.xsrc2_u1.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbank.xsrc2_u1.xc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xbank.xnf_u1.xm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbank.xnf_u1.xc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbgood.xmrd1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xbgood.xmcd1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbgood.xmh.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xbgood.xmc.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2n $&tstop
meas tran a_snk1 avg i(vm_snk1) from=$&t1 to=$&tstop
meas tran a_snk2 avg i(vm_snk2) from=$&t1 to=$&tstop
meas tran a_snk3 avg i(vm_snk3) from=$&t1 to=$&tstop
meas tran a_snk4 avg i(vm_snk4) from=$&t1 to=$&tstop
meas tran a_src1 avg i(vm_src1) from=$&t1 to=$&tstop
meas tran a_src2 avg i(vm_src2) from=$&t1 to=$&tstop
meas tran a_sup  avg i(vsup)    from=$&t1 to=$&tstop
meas tran a_su   avg i(vmsu)    from=$&t1 to=$&tstop
meas tran v_pg  avg v(xdut.pg) from=$&t1 to=$&tstop
meas tran v_ny  avg v(xdut.ny) from=$&t1 to=$&tstop
meas tran v_nx  avg v(xdut.nx) from=$&t1 to=$&tstop
meas tran v_dd  avg v(vddi)    from=$&t1 to=$&tstop
meas tran v_np1 avg v(xdut.xcore.np1) from=$&t1 to=$&tstop
meas tran v_np2 avg v(xdut.xcore.np2) from=$&t1 to=$&tstop
meas tran s_mp1  avg @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]  from=$&t1 to=$&tstop
meas tran s_mp1c avg @m.xdut.xcore.xmp1c.msky130_fd_pr__pfet_01v8[vdsat] from=$&t1 to=$&tstop
meas tran s_mn2  avg @m.xdut.xcore.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]  from=$&t1 to=$&tstop
meas tran s_mp2  avg @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]  from=$&t1 to=$&tstop
meas tran s_mp2c avg @m.xdut.xcore.xmp2c.msky130_fd_pr__pfet_01v8[vdsat] from=$&t1 to=$&tstop
* outputs in uA, six values under one name
let o1 = a_snk1*1e6
let o2 = a_snk2*1e6
let o3 = a_snk3*1e6
let o4 = a_snk4*1e6
let o5 = a_src1*1e6
let o6 = a_src2*1e6
echo "iout_ua = $&o1"
echo "iout_ua = $&o2"
echo "iout_ua = $&o3"
echo "iout_ua = $&o4"
echo "iout_ua = $&o5"
echo "iout_ua = $&o6"
* quiescent: the supply's current (drawn, so -I(Vsup)) less the two sources it delivers
let iq = (-a_sup - a_src1 - a_src2)*1e6
echo "iq_ua = $&iq"
* start-up branch: the current into VDDSU
let ist = a_su*1e9
echo "istart_na = $&ist"
* headroom margins, V: diode side PG - NY - VDSsat(MN2); output side VDD - NX - VSDsat(MP2) - VSDsat(MP2C)
let m_diode = v_pg - v_ny - abs(s_mn2)
let m_out = v_dd - v_nx - abs(s_mp2) - abs(s_mp2c)
echo "margin_core_diode_v = $&m_diode"
echo "margin_core_out_v = $&m_out"
* the mirror devices themselves: VSD - VSDsat of MP1 (diode side) and MP2 (output side)
let m_mp1 = v_dd - v_np1 - abs(s_mp1)
let m_mp2 = v_dd - v_np2 - abs(s_mp2)
echo "margin_mp1_v = $&m_mp1"
echo "margin_mp2_v = $&m_mp2"
* the diode side's cascode: VSD(MP1C) - VSDsat, with VSD(MP1) + VSD(MP1C) = VSG(MP1)
let m_mp1c = v_np1 - v_pg - abs(s_mp1c)
echo "margin_mp1c_v = $&m_mp1c"
* compliance, V: each output's node against the saturation voltages of its unit's main and cascode
* (unit 1 of each output; 0.1 V wanted), and the PGB diode side: PGB against the NMOS feed stack
meas tran v_snk1 avg v(snk1) from=$&t1 to=$&tstop
meas tran sm_snk1 avg @m.xdut.xbank.xsnk1_u1.xm.msky130_fd_pr__nfet_01v8[vdsat] from=$&t1 to=$&tstop
meas tran sc_snk1 avg @m.xdut.xbank.xsnk1_u1.xc.msky130_fd_pr__nfet_01v8[vdsat] from=$&t1 to=$&tstop
let m_snk1 = v_snk1 - abs(sm_snk1) - abs(sc_snk1)
echo "margin_snk1_v = $&m_snk1"
meas tran v_snk2 avg v(snk2) from=$&t1 to=$&tstop
meas tran sm_snk2 avg @m.xdut.xbank.xsnk2_u1.xm.msky130_fd_pr__nfet_01v8[vdsat] from=$&t1 to=$&tstop
meas tran sc_snk2 avg @m.xdut.xbank.xsnk2_u1.xc.msky130_fd_pr__nfet_01v8[vdsat] from=$&t1 to=$&tstop
let m_snk2 = v_snk2 - abs(sm_snk2) - abs(sc_snk2)
echo "margin_snk2_v = $&m_snk2"
meas tran v_snk3 avg v(snk3) from=$&t1 to=$&tstop
meas tran sm_snk3 avg @m.xdut.xbank.xsnk3_u1.xm.msky130_fd_pr__nfet_01v8[vdsat] from=$&t1 to=$&tstop
meas tran sc_snk3 avg @m.xdut.xbank.xsnk3_u1.xc.msky130_fd_pr__nfet_01v8[vdsat] from=$&t1 to=$&tstop
let m_snk3 = v_snk3 - abs(sm_snk3) - abs(sc_snk3)
echo "margin_snk3_v = $&m_snk3"
meas tran v_snk4 avg v(snk4) from=$&t1 to=$&tstop
meas tran sm_snk4 avg @m.xdut.xbank.xsnk4_u1.xm.msky130_fd_pr__nfet_01v8[vdsat] from=$&t1 to=$&tstop
meas tran sc_snk4 avg @m.xdut.xbank.xsnk4_u1.xc.msky130_fd_pr__nfet_01v8[vdsat] from=$&t1 to=$&tstop
let m_snk4 = v_snk4 - abs(sm_snk4) - abs(sc_snk4)
echo "margin_snk4_v = $&m_snk4"
meas tran v_src1 avg v(src1) from=$&t1 to=$&tstop
meas tran sm_src1 avg @m.xdut.xbank.xsrc1_u1.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=$&t1 to=$&tstop
meas tran sc_src1 avg @m.xdut.xbank.xsrc1_u1.xc.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=$&t1 to=$&tstop
let m_src1 = v_dd - v_src1 - abs(sm_src1) - abs(sc_src1)
echo "margin_src1_v = $&m_src1"
meas tran v_src2 avg v(src2) from=$&t1 to=$&tstop
meas tran sm_src2 avg @m.xdut.xbank.xsrc2_u1.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=$&t1 to=$&tstop
meas tran sc_src2 avg @m.xdut.xbank.xsrc2_u1.xc.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=$&t1 to=$&tstop
let m_src2 = v_dd - v_src2 - abs(sm_src2) - abs(sc_src2)
echo "margin_src2_v = $&m_src2"
meas tran v_pgb avg v(xdut.pgb) from=$&t1 to=$&tstop
meas tran sm_nf avg @m.xdut.xbank.xnf_u1.xm.msky130_fd_pr__nfet_01v8[vdsat] from=$&t1 to=$&tstop
meas tran sc_nf avg @m.xdut.xbank.xnf_u1.xc.msky130_fd_pr__nfet_01v8[vdsat] from=$&t1 to=$&tstop
let m_pgb = v_pgb - abs(sm_nf) - abs(sc_nf)
echo "margin_pgb_side_v = $&m_pgb"
* flag comparator margins, % of current, estimated from the branch currents (positive: open):
* low side CA, one replica-diode unit against one C2-diode unit; high side CB, against 1.21 units;
* headroom CH, 1.175 times the starved canary C1 against its twin C3, which carries half of C2
meas tran b_rp avg @m.xdut.xbgood.xmrd1.msky130_fd_pr__pfet_01v8_lvt[id] from=$&t1 to=$&tstop
meas tran b_c2g avg @m.xdut.xbgood.xmcd1.msky130_fd_pr__nfet_01v8[id] from=$&t1 to=$&tstop
meas tran b_c1 avg @m.xdut.xbgood.xmh.msky130_fd_pr__pfet_01v8_lvt[id] from=$&t1 to=$&tstop
meas tran b_c2 avg @m.xdut.xbgood.xmc.msky130_fd_pr__pfet_01v8_lvt[id] from=$&t1 to=$&tstop
let w_lo = 100*(abs(b_rp)/abs(b_c2g) - 1)
let w_hi = 100*(1 - abs(b_rp)/(1.21*abs(b_c2g)))
let w_hd = 100*(1.175*abs(b_c1)/(0.5*abs(b_c2)) - 1)
echo "margin_window_low_pct = $&w_lo"
echo "margin_window_high_pct = $&w_hi"
echo "margin_window_headroom_pct = $&w_hd"
.endc
.end
