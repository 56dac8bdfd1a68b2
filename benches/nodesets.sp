* benches/nodesets.sp: the running state of core and bank, as starting guesses
* ------------------------------------------------------------------------------------------------
* Guesses only, for the operating point that a deck takes as each output's final value: the solver
* moves every node to the true solution at the corner. PC, NG, NC, PGB and PCB are guessed too,
* because with PG, NY and SU alone 3 of 40 samples at ss_cold took the reference from a 2.4 uA
* solution (2 of 40 with these; startup bench, schematic).
.nodeset v(xdut.ny)=0.55 v(xdut.nx)=1.0 v(xdut.pg)={vdd-0.55} v(xdut.pc)={vdd-1.3} v(xdut.su)=0
+ v(xdut.ng)=0.72 v(xdut.nc)=1.06 v(xdut.pgb)={vdd-0.75} v(xdut.pcb)={vdd-1.0}
