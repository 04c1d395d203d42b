* a two-level hierarchy with a port passed down, for the net resolver
xdut in out vdd 0 top

.subckt top a b vdd vss
xinner a mid vdd vss inner
xm1 b mid vss vss sg13_lv_nmos w=10u l=0.5u ng=2
.ends top

.subckt inner p q vdd vss
* a MOS whose nets are a port (p), an inner net (n1) and the rails
xm2 n1 p vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xm3 n1 n1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xr1 n1 q vss rppd w=1u l=5u b=0
.ends inner
