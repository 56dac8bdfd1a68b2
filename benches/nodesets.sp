* benches/nodesets.sp: the running state of the core and bank, as starting guesses for the operating
* point that the start-up decks take as each output's final value (DR-10). Guesses only: the solver
* moves every node to the true solution at the corner.
.nodeset v(xdut.ny)=0.55 v(xdut.nx)=1.0 v(xdut.pg)={vdd-0.55} v(xdut.pc)={vdd-1.2} v(xdut.su)=0
