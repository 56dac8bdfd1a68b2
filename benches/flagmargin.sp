* Trobi flag margin bench
* ------------------------------------------------------------------------------------------------
* flagmargin.sp: margins of the flag comparators on their own pairs
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include ip/trobi_nets.spice
.include benches/fixture.sp

* --- Parameters ---------------------------------------------------------------------------------
* Read after 5 us, with no step limit
.csparam tstop=5.2u
.csparam t1=4.7u

* --- Force --------------------------------------------------------------------------------------
Vsup  vsup 0 dc {vdd} pwl(0 0 100n 0 200n {vdd})
Vpdin pdin 0 0

* Comparator probes
* CA, CB and CH are held at half the supply, so that each pair is judged at its trip point, and
* both sides of each pair are read from the device models.
Eca xdut.xbgood.ca 0 vddi 0 0.5
Ecb xdut.xbgood.cb 0 vddi 0 0.5
Ech xdut.xbgood.ch 0 vddi 0 0.5

* --- DUT ----------------------------------------------------------------------------------------
Xdut vddi vddsu 0 pd snk1 snk2 snk3 snk4 src1 src2 bgood trobi_nets

* --- Control ------------------------------------------------------------------------------------
* A positive margin means that side of the window is open, by that share of current.
.control
save v(vddi)
save @m.xdut.xbgood.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbgood.xmpa2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xbgood.xmna.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbgood.xmna2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbgood.xmna3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbgood.xmna4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbgood.xmpb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbgood.xmpb2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xbgood.xmnb.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbgood.xmnb2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbgood.xmnb3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbgood.xmnb4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbgood.xmnb5.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbgood.xmuc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbgood.xmnh.msky130_fd_pr__nfet_01v8[id]
tran 2n $&tstop

* Low side, MPA against MNA at CA
meas tran pa1 avg @m.xdut.xbgood.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]  from=$&t1 to=$&tstop
meas tran pa2 avg @m.xdut.xbgood.xmpa2.msky130_fd_pr__pfet_01v8_lvt[id] from=$&t1 to=$&tstop
meas tran na1 avg @m.xdut.xbgood.xmna.msky130_fd_pr__nfet_01v8[id]      from=$&t1 to=$&tstop
meas tran na2 avg @m.xdut.xbgood.xmna2.msky130_fd_pr__nfet_01v8[id]     from=$&t1 to=$&tstop
meas tran na3 avg @m.xdut.xbgood.xmna3.msky130_fd_pr__nfet_01v8[id]     from=$&t1 to=$&tstop
meas tran na4 avg @m.xdut.xbgood.xmna4.msky130_fd_pr__nfet_01v8[id]     from=$&t1 to=$&tstop
let i_pa = abs(pa1) + abs(pa2)
let i_na = abs(na1) + abs(na2) + abs(na3) + abs(na4)
let m_low = 100*(i_pa/i_na - 1)
echo "margin_low_pct = $&m_low"

* High side, MPB against MNB at CB
meas tran pb1 avg @m.xdut.xbgood.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]  from=$&t1 to=$&tstop
meas tran pb2 avg @m.xdut.xbgood.xmpb2.msky130_fd_pr__pfet_01v8_lvt[id] from=$&t1 to=$&tstop
meas tran nb1 avg @m.xdut.xbgood.xmnb.msky130_fd_pr__nfet_01v8[id]      from=$&t1 to=$&tstop
meas tran nb2 avg @m.xdut.xbgood.xmnb2.msky130_fd_pr__nfet_01v8[id]     from=$&t1 to=$&tstop
meas tran nb3 avg @m.xdut.xbgood.xmnb3.msky130_fd_pr__nfet_01v8[id]     from=$&t1 to=$&tstop
meas tran nb4 avg @m.xdut.xbgood.xmnb4.msky130_fd_pr__nfet_01v8[id]     from=$&t1 to=$&tstop
meas tran nb5 avg @m.xdut.xbgood.xmnb5.msky130_fd_pr__nfet_01v8[id]     from=$&t1 to=$&tstop
let i_pb = abs(pb1) + abs(pb2)
let i_nb = abs(nb1) + abs(nb2) + abs(nb3) + abs(nb4) + abs(nb5)
let m_high = 100*(1 - i_pb/i_nb)
echo "margin_high_pct = $&m_high"

* Headroom, MUC against MNH at CH
meas tran uc avg @m.xdut.xbgood.xmuc.msky130_fd_pr__pfet_01v8_lvt[id] from=$&t1 to=$&tstop
meas tran nh avg @m.xdut.xbgood.xmnh.msky130_fd_pr__nfet_01v8[id]     from=$&t1 to=$&tstop
let m_head = 100*(abs(nh)/abs(uc) - 1)
echo "margin_headroom_pct = $&m_head"
.endc
.end
