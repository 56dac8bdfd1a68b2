* Trobi bank bench
* ------------------------------------------------------------------------------------------------
* bank.sp: trobi_bank alone, fed from a core mirror copy
* ------------------------------------------------------------------------------------------------

* --- Force --------------------------------------------------------------------------------------
Vdd  vdd 0 dc {vdd}
Vpdi pdi 0 0
Vpdb pdb vdd 0
Iref pg  0 dc 10u
* MN3's share of the core current, as the follower's load
Ipc  pc  0 dc 2.5u

* --- Core copy ----------------------------------------------------------------------------------
* Mirror diode with its cascode, and the PC follower
XMP1  np1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2   nf=4 ad=11.6 as=11.6 pd=80.58  ps=80.58
XMP1C pg  pc np1 vdd sky130_fd_pr__pfet_01v8     w=90 l=0.5 nf=8 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMNF  vdd pg pc  0   sky130_fd_pr__nfet_01v8     w=4  l=2   nf=1 ad=1.16 as=1.16 pd=8.58   ps=8.58

* --- DUT ----------------------------------------------------------------------------------------
Xbank vdd 0 pdi pdb pg pc pgb pcb ng nc snk1 snk2 snk3 snk4 src1 src2 trobi_bank

* --- Loads --------------------------------------------------------------------------------------
* The fixture's consumers
Xcs1    cs1  cs1  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcs2    cs2  cs2  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcs3    cs3  cs3  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcs4    cs4  cs4  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Vm_snk1 cs1  snk1 0
Vm_snk2 cs2  snk2 0
Vm_snk3 cs3  snk3 0
Vm_snk4 cs4  snk4 0
Xcd1    cd1  cd1  0   0   sky130_fd_pr__nfet_01v8     w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
Xcd2    cd2  cd2  0   0   sky130_fd_pr__nfet_01v8     w=4  l=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
Vm_src1 src1 cd1  0
Vm_src2 src2 cd2  0

* --- Control ------------------------------------------------------------------------------------
.control
op
foreach out vm_snk1 vm_snk2 vm_snk3 vm_snk4 vm_src1 vm_src2
  let iout = i($out) * 1e6
  let ierr = 100 * (i($out) / 10e-6 - 1)
  echo "iout_ua = $&iout"
  echo "ierr_pct = $&ierr"
end
.endc
.end
