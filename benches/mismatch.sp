* Trobi mismatch bench: one fixed-seed mismatch sample of the whole circuit (the seed and the kit's
* mismatch models come from the sign-off header), started from a 100 ns ramp and read after 5 us with
* no step limit. Writes tran.raw; measure/post.py prints the 15 pair ratios d_A_B_pct from it. The
* flag comparators' margins are read on their own pairs by benches/flagmargin.sp.

* --- include
.include ip/trobi_nets.spice
.include benches/fixture.sp

* --- parameters
.csparam tstop=5.2u

* --- force
Vsup  vsup 0 dc {vdd} pwl(0 0 100n 0 200n {vdd})
Vpdin pdin 0 0

* --- DUT
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- control
.control
save v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
tran 2n $&tstop
write tran.raw v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
.endc
.end
