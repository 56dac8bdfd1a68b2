* Trobi consumer sleep bench
* ------------------------------------------------------------------------------------------------
* sleep.sp: one consumer's island switched off and back
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice

* --- Parameters ---------------------------------------------------------------------------------
* sleeper is the island that sleeps (1 to 4 for SNK1..SNK4, 5 and 6 for SRC1 and SRC2). mode 0
* opens the switch in its path, mode 1 switches off its supply (a sink consumer's header, a
* source consumer's footer). It sleeps for tsleep from 5.2 us, when the circuit has settled.
.param sleeper=1 mode=0 tsleep=1u tmax=1n
.param toff=5.2u
.param ton={toff+tsleep}
.csparam tref={toff-0.5u}
.csparam toffc={toff}
.csparam tstop={ton+3u}
.csparam tmaxc={tmax}
.csparam sleeperc={sleeper}
.csparam modec={mode}

* Switch enables, 1 on and 0 off during the sleep
.param p1={sleeper == 1 && mode == 0 ? 0 : 1} s1={sleeper == 1 && mode == 1 ? 0 : 1}
.param p2={sleeper == 2 && mode == 0 ? 0 : 1} s2={sleeper == 2 && mode == 1 ? 0 : 1}
.param p3={sleeper == 3 && mode == 0 ? 0 : 1} s3={sleeper == 3 && mode == 1 ? 0 : 1}
.param p4={sleeper == 4 && mode == 0 ? 0 : 1} s4={sleeper == 4 && mode == 1 ? 0 : 1}
.param p5={sleeper == 5 && mode == 0 ? 0 : 1} s5={sleeper == 5 && mode == 1 ? 0 : 1}
.param p6={sleeper == 6 && mode == 0 ? 0 : 1} s6={sleeper == 6 && mode == 1 ? 0 : 1}

* --- Force --------------------------------------------------------------------------------------
Vsup  vsup 0 dc {vdd} pwl(0 0 100n 0 200n {vdd})
Vpdin pdin 0 0

Ven1p en1p 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} {toff} {vdd} {toff+1n} {vdd*p1} {ton} {vdd*p1} {ton+1n} {vdd})
Ven1s en1s 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} {toff} {vdd} {toff+1n} {vdd*s1} {ton} {vdd*s1} {ton+1n} {vdd})
Ven2p en2p 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} {toff} {vdd} {toff+1n} {vdd*p2} {ton} {vdd*p2} {ton+1n} {vdd})
Ven2s en2s 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} {toff} {vdd} {toff+1n} {vdd*s2} {ton} {vdd*s2} {ton+1n} {vdd})
Ven3p en3p 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} {toff} {vdd} {toff+1n} {vdd*p3} {ton} {vdd*p3} {ton+1n} {vdd})
Ven3s en3s 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} {toff} {vdd} {toff+1n} {vdd*s3} {ton} {vdd*s3} {ton+1n} {vdd})
Ven4p en4p 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} {toff} {vdd} {toff+1n} {vdd*p4} {ton} {vdd*p4} {ton+1n} {vdd})
Ven4s en4s 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} {toff} {vdd} {toff+1n} {vdd*s4} {ton} {vdd*s4} {ton+1n} {vdd})
Ven5p en5p 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} {toff} {vdd} {toff+1n} {vdd*p5} {ton} {vdd*p5} {ton+1n} {vdd})
Ven5s en5s 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} {toff} {vdd} {toff+1n} {vdd*s5} {ton} {vdd*s5} {ton+1n} {vdd})
Ven6p en6p 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} {toff} {vdd} {toff+1n} {vdd*p6} {ton} {vdd*p6} {ton+1n} {vdd})
Ven6s en6s 0 dc {vdd} pwl(0 0 100n 0 200n {vdd} {toff} {vdd} {toff+1n} {vdd*s6} {ton} {vdd*s6} {ton+1n} {vdd})

* --- Surroundings -------------------------------------------------------------------------------
* Supply, PD driver and flag load as in benches/fixture.sp; the consumers are the fixture's, each
* on an island of its own with a switch in its path and one in its supply.
Rsup    vsup  vddi  1
Cdec    vddi  0     100p
Vmsu    vddi  vddsu 0
Econs   vcons 0     vsup 0 1
Xpdbuf  pdin  0 0 vcons vcons pd     sky130_fd_sc_hd__buf_1
Xbgload bgood 0 0 vcons vcons bgoodb sky130_fd_sc_hd__inv_1
Cbg     bgood 0     20f

* Switch drivers, kit cells on the consumers' supply
* A sink's supply switch is a PMOS header, so its enable goes through an inverter.
Xd1p en1p 0 0 vcons vcons g1p sky130_fd_sc_hd__buf_1
Xd1s en1s 0 0 vcons vcons g1s sky130_fd_sc_hd__inv_1
Xd2p en2p 0 0 vcons vcons g2p sky130_fd_sc_hd__buf_1
Xd2s en2s 0 0 vcons vcons g2s sky130_fd_sc_hd__inv_1
Xd3p en3p 0 0 vcons vcons g3p sky130_fd_sc_hd__buf_1
Xd3s en3s 0 0 vcons vcons g3s sky130_fd_sc_hd__inv_1
Xd4p en4p 0 0 vcons vcons g4p sky130_fd_sc_hd__buf_1
Xd4s en4s 0 0 vcons vcons g4s sky130_fd_sc_hd__inv_1
Xd5p en5p 0 0 vcons vcons g5p sky130_fd_sc_hd__buf_1
Xd5s en5s 0 0 vcons vcons g5s sky130_fd_sc_hd__buf_1
Xd6p en6p 0 0 vcons vcons g6p sky130_fd_sc_hd__buf_1
Xd6s en6s 0 0 vcons vcons g6s sky130_fd_sc_hd__buf_1

* Sink islands: header, consumer diode, ammeter, path switch
* The path switch is lvt so that its drop at 10 uA leaves the pin inside the sink's compliance at
* ss_cold.
Xh1     vi1  g1s  vcons vcons sky130_fd_pr__pfet_01v8     w=10 l=0.15 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xcs1    cs1  cs1  vi1   vi1   sky130_fd_pr__pfet_01v8_lvt w=40 l=1    nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Vm_snk1 cs1  ws1  0
Xw1     ws1  g1p  snk1  0     sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xh2     vi2  g2s  vcons vcons sky130_fd_pr__pfet_01v8     w=10 l=0.15 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xcs2    cs2  cs2  vi2   vi2   sky130_fd_pr__pfet_01v8_lvt w=40 l=1    nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Vm_snk2 cs2  ws2  0
Xw2     ws2  g2p  snk2  0     sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xh3     vi3  g3s  vcons vcons sky130_fd_pr__pfet_01v8     w=10 l=0.15 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xcs3    cs3  cs3  vi3   vi3   sky130_fd_pr__pfet_01v8_lvt w=40 l=1    nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Vm_snk3 cs3  ws3  0
Xw3     ws3  g3p  snk3  0     sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xh4     vi4  g4s  vcons vcons sky130_fd_pr__pfet_01v8     w=10 l=0.15 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xcs4    cs4  cs4  vi4   vi4   sky130_fd_pr__pfet_01v8_lvt w=40 l=1    nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Vm_snk4 cs4  ws4  0
Xw4     ws4  g4p  snk4  0     sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58

* Source islands: ammeter, path switch, consumer diode, footer
Vm_src1 src1 ws5  0
Xw5     ws5  g5p  cd1   0     sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xcd1    cd1  cd1  vi5   0     sky130_fd_pr__nfet_01v8     w=4  l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
Xf5     vi5  g5s  0     0     sky130_fd_pr__nfet_01v8     w=10 l=0.15 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
Vm_src2 src2 ws6  0
Xw6     ws6  g6p  cd2   0     sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
Xcd2    cd2  cd2  vi6   0     sky130_fd_pr__nfet_01v8     w=4  l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
Xf6     vi6  g6s  0     0     sky130_fd_pr__nfet_01v8     w=10 l=0.15 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58

* --- DUT ----------------------------------------------------------------------------------------
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- Control ------------------------------------------------------------------------------------
* others_pct, printed for each output that stays awake: its largest deviation, either way, from
* its mean over the 0.5 us before the switch-off, over the whole run from the switch-off to 3 us
* after the island is back.
.control
save v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)
tran 1n $&tstop 0 $&tmaxc
write tran.raw v(vddi) v(bgood) i(vm_snk1) i(vm_snk2) i(vm_snk3) i(vm_snk4) i(vm_src1) i(vm_src2)

let island = 0
foreach out snk1 snk2 snk3 snk4 src1 src2
  let island = island + 1
  meas tran before_$out avg i(vm_$out) from=$&tref to=$&toffc
  meas tran high_$out max i(vm_$out) from=$&toffc to=$&tstop
  meas tran low_$out min i(vm_$out) from=$&toffc to=$&tstop
  if before_$out < 5u
    echo "sleep: $out below 5 uA before the sleep, so the run gives no figure"
    quit 1
  end
  let up = 100*(high_$out/before_$out - 1)
  let down = 100*(1 - low_$out/before_$out)
  let worst = up
  if down > up
    let worst = down
  end
  if island = sleeperc
    echo "sleep: $out sleeps (mode $&modec): +$&up % -$&down %"
  else
    echo "others_pct = $&worst"
    echo "sleep: $out: +$&up % -$&down %"
  end
end
.endc
.end
