* rebcon ccii: class-II current conveyor, flipped follower on a ground-referred mirror

* Drawn by layout/ccii.py, so its wire loads come from extraction.
* The shunt's gate has a port of its own (gls), which the level above joins to the mirror's
* gate line gl, so that the loop bench can open the boost loop there alone.
.subckt ccii x y z zb g gl gls gf pf plsf vdd vss

* level shifter
* Own n-well at g, so supply ripple cannot reach g through the body.
* Vsg near 0.6 V: g sits at X plus the follower's Vgs, and Y a few mV above vss
xls vss y g g sg13_lv_pmos w=100u l=0.16u ng=20
* The servo sets 0.9 mA at ss_cold to 2.8 mA at ff_hot. No cascode, because a cascode's
* gate line cannot follow that range at 1.08 V; long, for its drain conductance.
xrls vdd sls vss rppd w=20u l=4u b=0
xlss g plsf sls vdd sg13_lv_pmos w=800u l=0.5u ng=40

* X follower, drain on d
* at the bias core's current density, so rx tracks the string
xfx d g x vss sg13_lv_nmos w=400u l=0.25u ng=40

* top source, 24 units of pf
xrpt vdd spt vss rppd w=24u l=27u b=0
xpt d pf spt vdd sg13_lv_pmos w=441.6u l=0.3u ng=24

* level shift from d to the mirror's diode
* 80 mV at tt, so the follower keeps its margin at ff_hot
xrsh d gl vss rppd w=3u l=2.6u b=0

* mirror diode and X shunt
* The shunt's units carry half the diode's degeneration, because X is the lowest drain in
* the mirror. T0 = gm(xsx)/gm(xmd) is about 1 at tt.
xmd gl gl smd vss sg13_lv_nmos w=140u l=0.15u ng=14
xrmd smd vss vss rppd w=7u l=8u b=0
xsx x gls ssx vss sg13_lv_nmos w=200u l=0.15u ng=10
xrsx ssx vss vss rppd w=5u l=5u b=0

* Z: twice the diode and the shunt, and the twin of the top source at twice it plus one
* unit, which takes out the copies' mean offset (about 25 uA at tt)
* The shunt's copies sit under a cascode at the follower's density, whose gate is g
* filtered, so dzs sits at X: 0.15 um devices copy about 45% per volt of drain voltage.
* The cascode is 0.235 um long because the halo makes Vth fall with length here. That
* splits the room at ff_hot evenly between the cascode and the copy below it.
xmz z gl smz vss sg13_lv_nmos w=280u l=0.15u ng=28
xrmz smz vss vss rppd w=14u l=8u b=0
xczs z gf dzs vss sg13_lv_nmos w=800u l=0.235u ng=80
xmzs dzs gl smzs vss sg13_lv_nmos w=400u l=0.15u ng=20
xrmzs smzs vss vss rppd w=10u l=5u b=0
xrpz vdd spz vss rppd w=49u l=27u b=0
xpz z pf spz vdd sg13_lv_pmos w=901.6u l=0.3u ng=49

* ZB: 0.42 of the diode and the shunt, the twin at 0.42 plus 8 units, fold into the string
* W must sit near 0.5 V for the copies, while the string holds ZB near 50 mV, so the
* current passes through the common-gate xfb. The spare units keep xfb's pole above 1 GHz.
xmb w gl smb vss sg13_lv_nmos w=60u l=0.15u ng=6
xrmb smb vss vss rppd w=3u l=8u b=0
xmbs w gl smbs vss sg13_lv_nmos w=80u l=0.15u ng=4
xrmbs smbs vss vss rppd w=2u l=5u b=0
xrpb vdd spb vss rppd w=18u l=27u b=0
xpb w pf spb vdd sg13_lv_pmos w=331.2u l=0.3u ng=18
* own n-well at w, so ZB has no junction to a supply-following well
xfb zb vss w w sg13_lv_pmos w=32u l=0.13u ng=8

.ends ccii
