* Trobi mismatch bench: one fixed-seed mismatch sample of the whole circuit (the seed and the kit's
* mismatch models come from the sign-off header), started from a 100 ns ramp and read after 5 us with
* no step limit. Writes tran.raw; measure/post.py prints the 15 pair ratios d_A_B_pct from it. The
* deck itself prints the flag comparator's margins in the sample.

* --- include
.include ip/trobi_nets.spice
.include benches/fixture.sp

* --- parameters
.csparam tstop=5.2u
.csparam t1=4.7u

* --- force
Vsup  vsup 0 dc {vdd} pwl(0 0 100n 0 200n {vdd})
Vpdin pdin 0 0

* --- DUT
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- control
.control
save v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
save @m.xdut.xbgood.xmrd1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xbgood.xmcd1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbgood.xmh.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xbgood.xmc.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2n $&tstop
write tran.raw v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
* the flag comparator's margins in this sample, % of current (as in the dc bench; positive: open)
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
