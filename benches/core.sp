* Trobi core bench: trobi_core alone from a supply ramp, its current read through a feed copy
* The supply ramps in 5 us. The start-up's injectors MS1 (lifts NX) and MS2 (pulls PC down) and its
* replica MS3 on NY are copied here, with SU driven by the bench: high with the ramp, released at 6 us.
* The bank's feed (MPF/MPFC) loads PG and PC and mirrors the core current into an NMOS diode through
* the ammeter Vm_core. Prints the settled copy (icore_ua) and VGS1 (vny).

* --- force
.param tramp = 5u
Vdd   vdd 0 pwl(0 0 {tramp} {vdd})
Vsu   su  0 pwl(0 0 {tramp} {vdd} 6u {vdd} 6.2u 0)

* --- DUT, loop closed as in trobi_nets
Xcore vdd 0 pg pc nx nx ny trobi_core

* --- start-up copy
XMS1  vdd su nx 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2  pc  su 0  0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3  su  ny 0  0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* --- load: the bank's feed into a diode
XMPF  npf pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPFC nfd pc npf vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=8 ad=26.1 as=26.1 pd=180.58 ps=180.58
Vm_core nfd nd 0
XMND  nd nd 0 0 sky130_fd_pr__nfet_01v8 w=13.5 l=13.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58

* --- control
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
