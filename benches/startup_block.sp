* Trobi start-up block bench
* ------------------------------------------------------------------------------------------------
* startup_block.sp: start-up supply current while the core runs
* ------------------------------------------------------------------------------------------------

* --- Force --------------------------------------------------------------------------------------
Vdd  vdd 0   dc {vdd}
Vpdi pdi 0   0
Vpdb pdb vdd 0
Vpgb pgb vdd 0

* --- Core copy ----------------------------------------------------------------------------------
* MN1 diode gives NY, an MN2 diode on a copy of NY gives NX, both at 10 uA
I1   vdd ny dc 10u
XMN1 ny  ny 0   0   sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
Eny  nyc 0  ny 0 1
I2   vdd nx dc 10u
XMN2 nx  nx nyc nyc sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* --- Bank copy ----------------------------------------------------------------------------------
* NG from one NMOS unit at 5 uA. PC and PCB reach only drains to VSS inside the block (MS2, MK3),
* so rough PMOS diode copies serve.
I3   vdd ng  dc 5u
XND  ng  ng  0   0   sky130_fd_pr__nfet_01v8     w=13.5 l=13.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
I4   pc  0   dc 2.5u
XMPC pc  pc  vdd vdd sky130_fd_pr__pfet_01v8     w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
I5   pcb 0   dc 1.25u
XMPB pcb pcb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=6    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* --- DUT ----------------------------------------------------------------------------------------
* Supply through Vsu alone
Vsu  vsu vdd 0
Xdut vsu 0   pdi pdb pc nx ny su ng pgb pcb trobi_startup

* --- Control ------------------------------------------------------------------------------------
* The figure is read from an operating point, because the stack's inner nodes settle in
* milliseconds, and only once SU is confirmed low.
.control
op
if v(su) > 0.1
  echo "startup_block: SU is not low, so the operating point is not the running state"
  quit 1
end
let ist = -i(vsu)*1e9
echo "istart_na = $&ist"
echo "startup_block: NY $&v(ny) V, NX $&v(nx) V, SU $&v(su) V"
.endc
.end
