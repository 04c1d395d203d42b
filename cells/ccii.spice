* rebcon ccii: class-II current conveyor with a folded, ground-referred signal mirror

* Drawn by layout/ccii.py, so its wire loads come from extraction.
* The mirror loop has two ports, gld (the loop's drive side) and gl (the NMOS mirror's
* gates), which the level above joins, so that the loop bench can open it there. The bias
* lines come from ccbias.
.subckt ccii x y z zb g gld gl gf nsf pf rn pl plsf vdd vss

* level shifter
* Own n-well with the bulk at g, so supply ripple cannot reach g through the body.
* 0.3 mA at tt, set by the servo for X at vref; wide for its gm, which sets its noise at X
xls vss y g g sg13_lv_pmos w=200u l=0.13u ng=40
* long and wide: low noise current into g, and a Vdsat that fits at ss_cold
xlss lsm plsf vdd vdd sg13_lv_pmos w=800u l=0.6u ng=40
* Its gate pl and lsm follow vdd, so xlss sees no ripple across it. The cascode is kept
* small, because its drain junction and Cgd are the capacitance from g to nodes that
* follow vdd, and g carries X.
xlsc g pl lsm vdd sg13_lv_pmos w=80u l=0.13u ng=8

* X follower and sink
* The follower's drain is the regulated node m, so it needs no cascode.
* 1/gm near 80 Ohm at tt
xfx m g x vss sg13_lv_nmos w=720u l=0.5u ng=36
* 26 units of the sink line, 0.6 mA at tt over its share of the line's drop
xsx x nsf sx vss sg13_lv_nmos w=910u l=0.5u ng=26
xrsx sx vss vss rppd w=26u l=9.5u b=0

* fold source, 28 units of pf
* Its current less the follower's is what the mirror input carries in the dark.
xrpf vdd spf vss rppd w=28u l=28u b=0
xpf m pf spf vdd sg13_lv_pmos w=515.2u l=0.3u ng=28

* mirror input, 10 units
* 0.3 um, so that its copies match it at drains a few tens of mV apart
xmi m gl smi vss sg13_lv_nmos w=47u l=0.3u ng=10
xrmi smi vss vss rppd w=10u l=20u b=0

* mirror loop
* mcg holds m one Vgs below rn. Four units of pf feed gd and one sink unit draws its
* share through 5 kOhm to the gates, so gd sits about 0.15 V above them: mcg needs that
* room at the cold corners. The MIM shorts the resistor for the loop and its noise.
* deep weak inversion, for the least Vgs at ss_cold
xmcg gd rn m vss sg13_lv_nmos w=400u l=0.13u ng=40
xrcg vdd scg vss rppd w=4u l=28u b=0
xpcg gd pf scg vdd sg13_lv_pmos w=73.6u l=0.3u ng=4
xrgd gd gld vss rppd w=1u l=20u b=0
xcgd gd gld cap_cmim w=58u l=58u
xir gl nsf sir vss sg13_lv_nmos w=35u l=0.5u ng=1
xrir sir vss vss rppd w=1u l=9.5u b=0

* Z: twin of the fold source and mcg's source, copy, and sink twin
* The twin carries 2 (xpf + xpcg), the copy 2 xmi and the sink twin 2 (xsx + xir), so
* only twice the photocurrent is left in Z. m sits at Z's level, so every pair sees
* matched drains. The sink twin has 0.15 of a unit more, which takes out the few uA that
* the twin and copy leave at the fast corners. Its resistor is half a unit wider, because
* that piece of it would be narrower than the kit allows.
xrpz vdd spz vss rppd w=64u l=28u b=0
xpz z pf spz vdd sg13_lv_pmos w=1177.6u l=0.3u ng=64
xmz z gl smz vss sg13_lv_nmos w=94u l=0.3u ng=20
xrmz smz vss vss rppd w=20u l=20u b=0
* at the follower's density, so dz sits at X
xcz z gf dz vss sg13_lv_nmos w=1495u l=0.5u ng=72
xsz dz nsf ssz vss sg13_lv_nmos w=1895.25u l=0.5u ng=54
xrsz ssz vss vss rppd w=54.5u l=9.5u b=0

* ZB: twin at kb = 0.4 plus one unit, copy, and the fold into the string
* W must sit near 0.5 V for the copy, while the string holds ZB near 50 mV, so the
* current passes through the common-gate xfb. The spare unit keeps it on with no light.
xrpb vdd spb vss rppd w=14u l=28u b=0
xpb w pf spb vdd sg13_lv_pmos w=257.6u l=0.3u ng=14
xmb w gl smb vss sg13_lv_nmos w=18.8u l=0.3u ng=4
xrmb smb vss vss rppd w=4u l=20u b=0
* own n-well at w, so ZB has no junction to a supply-following well
xfb zb vss w w sg13_lv_pmos w=80u l=0.13u ng=8

.ends ccii
