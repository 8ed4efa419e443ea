* lumped inductor
.subckt inductor a b l=1n q=10 f0=5.2g
* series loss from Q at f0
l1 a mid {l}
r1 mid b {2*3.14159265*f0*l/q}
.ends inductor
