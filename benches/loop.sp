* Trobi loop bench
* ------------------------------------------------------------------------------------------------
* loop.sp: core loop gain, broken at NX
* ------------------------------------------------------------------------------------------------

* --- Include ------------------------------------------------------------------------------------
.include benches/fixture.sp

* --- Force --------------------------------------------------------------------------------------
Vsup  vsup 0 dc {vdd}
Vpdin pdin 0 0

* --- DUT ----------------------------------------------------------------------------------------
* The blocks are wired as in trobi_nets, except that MN2's gate (the core's port NXG) is fed from NX
* through 1 GH, a short at DC and an open in AC, and driven in AC through 1 GF, so that
* T = -v(nx)/v(nxg). The nodesets hold the operating point in the running state.
XPD    vddi  0 pd  pdi pdb pg pc nx ny pgb pcb ng nc trobi_pd
XCORE  vddi  0 pg  pc  nx  nxg ny trobi_core
XSU    vddsu 0 pdi pdb pc  nx ny su ng pgb pcb trobi_startup
XBANK  vddi  0 pdi pdb pg pc pgb pcb ng nc snk1 snk2 snk3 snk4 src1 src2 trobi_bank
XBGOOD vddi  0 pdi pdb su  ny pgb pcb bgood trobi_bgood
Lbrk nx  nxg 1G
Cinj nxg inj 1G
Vinj inj 0   dc 0 ac 1
.nodeset v(ny)=0.55 v(nx)=1.0 v(nxg)=1.0 v(pg)={vdd-0.55} v(pc)={vdd-1.2} v(su)=0

* --- Control ------------------------------------------------------------------------------------
.control
op
let vny = v(ny)
echo "loop_ny_v = $&vny"
ac dec 40 100 1G
let t = -v(nx)/v(nxg)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0_db find tdb at=100
meas ac t0_ph find tph at=100
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm = 180 + ph_ugf
echo "pm_deg = $&pm"
.endc
.end
