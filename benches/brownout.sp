* Trobi brownout bench: the whole circuit starts from a 100 ns ramp and runs 5 us; then the supply falls
* in 100 ns to vlow, stays there for tdown and returns to vdd in 100 ns; the run ends 4 us after the
* supply is final again. A collapse is vlow = 0, a dip vlow = 1.0 V (DR-8). Writes tran.raw, final.raw
* and meta.txt (t_begin: the fall begins; t_final: the supply is final again); measure/post.py prints
* settle_us, flag_us and flag_lead_us, this one from the first rise of the flag after the fall began.

* --- include
.include ip/trobi_nets.spice
.include benches/fixture.sp
.include benches/nodesets.sp

* --- parameters
.param tdown=2u vlow=0 tmax=1n
.param tfall=5.2u
.param tback={tfall+100n+tdown}
.csparam tbegin={tfall}
.csparam tfinal={tback+100n}
.csparam tstop={tback+100n+4u}
.csparam tmaxc={tmax}

* --- force
Vsup  vsup 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} {tfall} {vdd} {tfall+100n} {vlow} {tback} {vlow} {tback+100n} {vdd})
Vpdin pdin 0 0

* --- DUT
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- control
.control
save v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
op
write final.raw i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
tran 1n $&tstop 0 $&tmaxc
write tran.raw v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
echo "t_begin = $&tbegin" > meta.txt
echo "t_final = $&tfinal" >> meta.txt
.endc
.end
