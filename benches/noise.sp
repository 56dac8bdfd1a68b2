* Trobi noise bench
* ------------------------------------------------------------------------------------------------
* benches/noise.sp: output noise current of core and bank
* ------------------------------------------------------------------------------------------------

* --- parameters
.csparam fstart=1
.csparam fstop=10meg
.csparam per_decade=10

* --- force
* ac 1 only names the supply as the input that .noise asks for
Vsup vdd 0 dc {vdd} ac 1
Vpdi pdi 0 0
Vpdb pdb vdd 0

* --- DUT
Xcore vdd 0 pg pc nx nx ny trobi_core
Xbank vdd 0 pdi pdb pg pc pgb pcb ng nc snk1 snk2 snk3 snk4 src1 src2 trobi_bank
.nodeset v(ny)=0.55 v(nx)=1.0 v(pg)={vdd-0.55} v(pc)={vdd-1.3}
+ v(ng)=0.72 v(nc)=1.06 v(pgb)={vdd-0.75} v(pcb)={vdd-1.0}

* consumers
Xcs1 cs1 cs1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcs2 cs2 cs2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcs3 cs3 cs3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcs4 cs4 cs4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Vm_snk1 cs1 snk1 0
Vm_snk2 cs2 snk2 0
Vm_snk3 cs3 snk3 0
Vm_snk4 cs4 snk4 0
Xcd1 cd1 cd1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcd2 cd2 cd2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vm_src1 src1 cd1 0
Vm_src2 src2 cd2 0

* readouts
* .noise takes a voltage output, so each ammeter's current is copied onto a node of its own by a
* current-controlled source of 1 Ohm (1 V/sqrt(Hz) there reads as 1 A/sqrt(Hz)).
Hrd_snk1 rd_snk1 0 Vm_snk1 1
Hrd_snk2 rd_snk2 0 Vm_snk2 1
Hrd_snk3 rd_snk3 0 Vm_snk3 1
Hrd_snk4 rd_snk4 0 Vm_snk4 1
Hrd_src1 rd_src1 0 Vm_src1 1
Hrd_src2 rd_src2 0 Vm_src2 1

* --- control
.control
* KLU refuses .noise. Set here, the sparse solver wins over any .options line of the netlist.
option sparse

* running state
op
let running = 1
foreach out vm_snk1 vm_snk2 vm_snk3 vm_snk4 vm_src1 vm_src2
  if i($out) < 5u
    let running = 0
  end
end
if running = 0
  echo "noise: the operating point is not the running state, so it gives no figure"
  quit 1
end

* noise of each output
* Each .noise makes a spectrum plot and then a plot of totals. The first output's spectrum, with
* every device's contribution, goes to snk1_parts.raw for R1's share (measure/noise_share.py).
setplot new
set record = $curplot
set first = 1
foreach out snk1 snk2 snk3 snk4 src1 src2
  noise v(rd_$out) vsup dec $&per_decade $&fstart $&fstop 1
  set totals = $curplot
  setplot previous
  set spectrum = $curplot
  set title = "$curplottitle"
  if $first = 1
    write snk1_parts.raw
    set first = 0
  end
  foreach f 10 1k 100k
    let k = floor(per_decade*log10($f/fstart) + 0.5)
    let density = onoise_spectrum[k]*1e12
    echo "in_{$f}_$out = $&density"
  end
  * Braces matter here: $totals.onoise_total gives an empty value, with no error.
  let rms = {$totals}.onoise_total*1e9
  echo "in_rms_$out = $&rms"
  setplot $record
  let in_$out = {$spectrum}.onoise_spectrum
end

* record
let frequency = {$spectrum}.frequency
setscale frequency
set curplottitle = "$title"
write noise.raw in_snk1 in_snk2 in_snk3 in_snk4 in_src1 in_src2
.endc
.end
