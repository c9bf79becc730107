.include leaf.spice
.subckt cella p vss amp=1
vloc loc vss pwl(0 0 1n {amp} 2n {amp})
xinner loc p vss cellb
.ends
