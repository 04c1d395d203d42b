* rebcon ccbias: the conveyor's bias lines, its level-shift servo and their filters

* The servo's output has two ports, plsd (the amplifier's diode) and pls (the replica's
* gate and the filter), which the level above joins, so that the loop bench can open it.
.subckt ccbias g gf pff plsd pls plsf nsink pcas pcore vdd vss

* sink line
* A core copy into a degenerated diode at the replica sink's density, so that sink carries
* a fixed multiple of the core current with the same rppd drop.
xsrp sr1 pcore vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xsrc ns pcas sr1 vdd sg13_lv_pmos w=20u l=0.5u ng=4
* one unit, 22 uA at tt, at the density of the replica's sink
xsrd ns ns nsr vss sg13_lv_nmos w=12u l=0.5u ng=1
xsrr nsr vss vss rppd w=1u l=9.5u b=0
* 0.3 MHz filter, since the replica's sink takes its noise to the servo
xsrf ns nsf vss rppd w=0.5u l=100u b=0
xsrcap nsf vss cap_cmim w=40u l=40u

* vref
* X is held at vref. It mixes a core copy's rppd drop (0.33), the sink line's diode
* voltage (0.23) and vdd (0.11), so X rises with temperature as the shunt's degeneration
* drop and Vdsat do, and sits higher at 1.32 V, where the shunt's copies have the room.
xvap va pcore vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xvar va vss vss rppd w=1u l=54u b=0
xvr1 va vref vss rppd w=0.5u l=850u b=0
xvr2 vdd vref vss rppd w=0.5u l=3171u b=0
xvr4 ns vref vss rppd w=0.5u l=1420u b=0
xvr3 vref vss vss rppd w=0.5u l=700u b=0
xcvr vref vss cap_cmim w=73u l=73u

* pf line
* One unit of the PMOS sources: the top source and its twins at Z and ZB are whole
* numbers of this diode, with the same drop across the same rppd length.
xrpf vdd pft vss rppd w=1u l=27u b=0
xmpf pf pf pft vdd sg13_lv_pmos w=18.4u l=0.3u ng=1
xmpfs pf nsink vss vss sg13_lv_nmos w=10u l=0.5u ng=2
* Filtered to vdd at 0.3 MHz: the line's noise and ripple move every source together, and
* the twins cancel what moves together.
xrpff pf pff vss rppd w=0.5u l=190u b=0
xcpff vdd pff cap_cmim w=110u l=110u

* gate line of the shunt copies' cascode
* g filtered at 0.5 MHz, so the cascode's source sits at X's DC level
xrg g gf vss rppd w=0.5u l=100u b=0
xcg gf vss cap_cmim w=26u l=26u

* replica of the level shifter and follower
* Level shifter and follower at 1/20, each with the main device's finger width, since
* at these short lengths Vgs depends on the finger width. The replica's Y is vss, since
* the main Y sits only the spare units' drop above it.
xlsr vss vss gr gr sg13_lv_pmos w=5u l=0.16u ng=1
xrlsr vdd slsr vss rppd w=1u l=4u b=0
xlsrs gr pls slsr vdd sg13_lv_pmos w=40u l=0.5u ng=2
xfxr vdd gr xr vss sg13_lv_nmos w=20u l=0.25u ng=2
xsxr xr nsf sxr vss sg13_lv_nmos w=12u l=0.5u ng=1
xrsxr sxr vss vss rppd w=1u l=9.5u b=0

* servo amplifier
* PMOS pair, because its inputs sit near 0.3 V
* 10 uA tail from the core line
xta ts pcore vdd vdd sg13_lv_pmos w=5u l=1u ng=1
* weak inversion, 5 uA each, wide for room at ss_hot
xpa oa xr ts vdd sg13_lv_pmos w=12u l=0.5u ng=1
xpb ob vref ts vdd sg13_lv_pmos w=12u l=0.5u ng=1
* long for gain
xla oa ob vss vss sg13_lv_nmos w=2u l=1u ng=1
xlb ob ob vss vss sg13_lv_nmos w=2u l=1u ng=1
* second stage into the diode that sets the level shifter's current
xmc plsd oa vss vss sg13_lv_nmos w=8u l=1u ng=2
xmd plsd plsd vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
* 3.8 pF dominant pole
xcc oa vss cap_cmim w=50u l=50u
xcp vdd pls cap_cmim w=25u l=25u
* The main level shifter's gate is filtered again, at about 70 kHz, to keep the servo's
* noise out of g. The replica takes pls directly, so the loop sees no extra pole. The
* 38 pF holds plsf to vdd against the source's Cgd, since the source has no cascode.
xrf pls plsf vss rppd w=0.5u l=100u b=0
xcf vdd plsf cap_cmim w=160u l=160u

* wire loads, estimated
* pf and gf lines to the conveyor, 100 um each
cwpf pff vss 15f
cwgf gf vss 15f
* sink line to the replica, 60 um
cwns nsf vss 9f
* g to the replica side, 60 um
cwg g vss 9f

.ends ccbias
