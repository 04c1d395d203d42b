* rebcon ccii: class-II current conveyor, class-A biased, the signal path of the drawn core

* Drawn by layout/ccii.py, so its wire loads come from extraction.
* The mirror loop has two ports, gld (the drain of mcg) and gl (the mirror gates), which the
* level above joins, so that the loop bench can open it there. The bias lines come from
* ccbias.
.subckt ccii x y z zb g gld gl gf nsf pbf pzf pl plsf ncx vdd vss

* level shifter
* Own n-well with the bulk at g, so supply ripple cannot reach g through the body.
* 0.5 mA at tt, set by the servo for X - Y = vref
xls vss y g g sg13_lv_pmos w=66u l=0.13u ng=20
* cascode on its own line pl, sized for the least drain capacitance at g that still
* leaves it saturated at ss_hot
xlsc g pl lsm vdd sg13_lv_pmos w=58u l=0.13u ng=5
* long and wide: low Vdsat for the 1.08 V corners, low noise current into g
xlss lsm plsf vdd vdd sg13_lv_pmos w=600u l=1u ng=40

* X follower, cascode and sink
* 1/gm near 75 Ohm at tt in moderate inversion
xfx dx g x vss sg13_lv_nmos w=450u l=0.5u ng=26
* n follows vdd, so this device's drain capacitance to ground draws a ripple current that
* the mirror copies; it is kept narrow and its gate ncx is taken high instead
xcx n ncx dx vss sg13_lv_nmos w=75u l=0.13u ng=4
* 26 units of the sink line, 0.65 mA at tt with about 50 mV across the degeneration.
* Every NMOS finger that mirrors the sink line is 20 um wide, as the line's diode is:
* at 5 um the same width carries 30% less.
xsx x nsf sx vss sg13_lv_nmos w=520u l=0.5u ng=26
xrsx sx vss vss rppd w=26u l=8u b=0

* mirror input
* Its gate is driven by the mirror loop, so its drain needs only a Vdsat, and the room
* goes into 0.1 V of degeneration, which sets the noise current of the whole mirror.
xrmx vdd smx vss rppd w=10u l=4.56u b=0
xmx n gl smx vdd sg13_lv_pmos w=140u l=0.13u ng=10

* mirror loop
* mcg holds n one Vsg above pbf and drives the gate line through gld, about 20 uA at tt
xmcg gld pbf n vdd sg13_lv_pmos w=58u l=0.3u ng=5
xmig gld nsf sig vss sg13_lv_nmos w=20u l=0.5u ng=1
xrig sig vss vss rppd w=1u l=8u b=0

* copies, kz = 2 and kb = 0.4
* degeneration scaled with each copy, so all three sources sit at the same drop
xrmz vdd smz vss rppd w=20u l=4.56u b=0
xmz dmz gl smz vdd sg13_lv_pmos w=280u l=0.13u ng=20
xmzc z pzf dmz vdd sg13_lv_pmos w=300u l=0.13u ng=25
xrmb vdd smb vss rppd w=4u l=4.56u b=0
xmb dmb gl smb vdd sg13_lv_pmos w=56u l=0.13u ng=4
xmbc zb pzf dmb vdd sg13_lv_pmos w=60u l=0.13u ng=5

* Z sink and cascode
xcz z gf dz vss sg13_lv_nmos w=660u l=0.5u ng=33
* 54 units: twice the X sink and the copied mirror-loop current
xsz dz nsf ssz vss sg13_lv_nmos w=1080u l=0.5u ng=54
xrsz ssz vss vss rppd w=54u l=8u b=0

.ends ccii
