* ------------------------------------------------------------------------------------------------
* nodesets.sp: running state of core and bank, as guesses
* ------------------------------------------------------------------------------------------------
* Guesses only, for the operating point that a deck takes as each output's final value. The solver
* moves every node to the true solution at the corner. PC, NG, NC, PGB and PCB are guessed too, to
* keep the reference operating point at ss_cold off a 2.4 uA solution.
.nodeset v(xdut.ny)=0.55 v(xdut.nx)=1.0 v(xdut.pg)={vdd-0.55} v(xdut.pc)={vdd-1.3} v(xdut.su)=0
+ v(xdut.ng)=0.72 v(xdut.nc)=1.06 v(xdut.pgb)={vdd-0.75} v(xdut.pcb)={vdd-1.0}
