* ------------------------------------------------------------------------------------------------
* prebias.sp: off state of core and bank, through 1 GOhm
* ------------------------------------------------------------------------------------------------
* The weakest of leaks, each to the rail at which its node is off: PMOS gates and cascode gates to
* the supply, NMOS-side nets to ground. The DUT is Xdut (trobi_nets).
Rpb_pg  xdut.pg  vddi 1G
Rpb_pc  xdut.pc  vddi 1G
Rpb_pgb xdut.pgb vddi 1G
Rpb_pcb xdut.pcb vddi 1G
Rpb_nx  xdut.nx  0    1G
Rpb_ny  xdut.ny  0    1G
Rpb_ng  xdut.ng  0    1G
Rpb_nc  xdut.nc  0    1G
