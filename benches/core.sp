* Trobi core bench
* ------------------------------------------------------------------------------------------------
* core.sp: trobi_core alone from a supply ramp
* ------------------------------------------------------------------------------------------------

* --- Force --------------------------------------------------------------------------------------
* SU is driven by the bench: high with the ramp, released at 6 us
.param tramp = 5u
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vsu su  0 pwl(0 0 {tramp} {vdd} 6u {vdd} 6.2u 0)

* --- DUT ----------------------------------------------------------------------------------------
* Loop closed as in trobi_nets
Xcore vdd 0 pg pc nx nx ny trobi_core

* --- Start-up copy ------------------------------------------------------------------------------
* MS1 (lifts NX), MS2 (pulls PC down) and MS3 on NY, as in trobi_startup
XMS1 vdd su nx 0 sky130_fd_pr__nfet_01v8_lvt w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMS2 pc  su 0  0 sky130_fd_pr__nfet_01v8     w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMS3 su  ny 0  0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2   nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58

* --- Load ---------------------------------------------------------------------------------------
* The bank's feed into an NMOS diode, read by Vm_core
XMPF    npf pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40   l=2    nf=4 ad=11.6  as=11.6  pd=80.58  ps=80.58
XMPFC   nfd pc npf vdd sky130_fd_pr__pfet_01v8     w=90   l=0.5  nf=8 ad=26.1  as=26.1  pd=180.58 ps=180.58
Vm_core nfd nd 0
XMND    nd  nd 0   0   sky130_fd_pr__nfet_01v8     w=13.5 l=13.5 nf=1 ad=3.915 as=3.915 pd=27.58  ps=27.58

* --- Control ------------------------------------------------------------------------------------
.control
save v(ny) i(vm_core)
tran 10n 40u
meas tran icore avg i(vm_core) from=35u to=40u
meas tran vny avg v(ny) from=35u to=40u
let icore_ua = icore * 1e6
echo "icore_ua = $&icore_ua"
echo "vny = $&vny"
.endc
.end
