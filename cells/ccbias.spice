* rebcon ccbias: the conveyor's bias lines, its level-shift servo and their filters

* The servo's output has two ports, plsd (the amplifier's diode) and pls (the replica's
* gate and the filter), which the level above joins, so that the loop bench can open it.
.subckt ccbias g gf nsf pbf pzf pl plsd pls plsf nsink ncx pcas pcore vref vdd vss

* sink line
* A core copy into a degenerated diode at the sinks' density, so every sink below carries
* a fixed multiple of the core current with the same rppd drop.
xsrp sr1 pcore vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xsrc ns pcas sr1 vdd sg13_lv_pmos w=20u l=0.5u ng=4
* one unit: 20u of NMOS over 1u of rppd, 25 uA at tt
xsrd ns ns nsr vss sg13_lv_nmos w=20u l=0.5u ng=1
xsrr nsr vss vss rppd w=1u l=8u b=0
* 0.3 MHz filter: the line's noise would reach X through every sink
xsrf ns nsf vss rppd w=0.5u l=100u b=0
xsrcap nsf vss cap_cmim w=40u l=40u

* pb line
* A diode at about 30 times mcg's density puts n below vdd by the Vdsat that mx needs,
* and it tracks mx's overdrive over the corners. Filtered at 0.3 MHz: its noise moves n.
xrpb vdd pbt vss rppd w=0.5u l=3u b=0
xmpb pb pb pbt vdd sg13_lv_pmos w=2.4u l=0.3u ng=1
xmpbs pb nsink vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xcpb vdd pb cap_cmim w=20u l=20u
xrpbf pb pbf vss rppd w=0.5u l=190u b=0
xcpbf vdd pbf cap_cmim w=36u l=36u

* pz line
* Puts the copies' drains near n. A rppd load in place of a sink, because pz sits at
* about 0.1 V at ss_hot, where no NMOS sink would be saturated.
xrpz vdd pzt vss rppd w=0.5u l=66u b=0
xmpz pz pz pzt vdd sg13_lv_pmos w=1.28u l=0.13u ng=1
xrpzs pz vss vss rppd w=0.5u l=23u b=0
xcpz vdd pz cap_cmim w=20u l=20u
xrpzf pz pzf vss rppd w=0.5u l=190u b=0
xcpzf vdd pzf cap_cmim w=36u l=36u

* pl line
* lsm sits one rppd drop and the diode's extra overdrive below vdd
xrpl vdd plt vss rppd w=0.5u l=9.1u b=0
xmpl pl pl plt vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpls pl nsink vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xcpl vdd pl cap_cmim w=20u l=20u

* Z cascode gate
* The Z cascode's gate takes g through a low-pass filter, so dz sits near X and the Z sink
* matches the X sink in Vds. The filter keeps Z ripple off g.
xrg g gf vss rppd w=0.5u l=100u b=0
xcg gf vss cap_cmim w=26u l=26u

* replica of the level shifter and follower
* Its Y is a fixed 14% of vref, about the dark level of Y, so the replica's X sink sees
* the main one's headroom.
xryr1 vref yr vss rppd w=0.5u l=480u b=0
xryr2 yr vss vss rppd w=0.5u l=80u b=0
* level shifter at 1/20, follower and sink at 1/13, each with the main device's finger
* width: at l = 0.13u a 3.3u and a 22u finger differ by 80 mV of Vsg
xlsr vss yr gr gr sg13_lv_pmos w=3.3u l=0.13u ng=1
xlsrc gr pl lsmr vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlsrs lsmr pls vdd vdd sg13_lv_pmos w=30u l=1u ng=2
xfxr dxr gr xr vss sg13_lv_nmos w=34.62u l=0.5u ng=2
xcxr vdd ncx dxr vss sg13_lv_nmos w=6u l=0.13u ng=1
xsxr xr nsf sxr vss sg13_lv_nmos w=40u l=0.5u ng=2
xrsxr sxr vss vss rppd w=2.4u l=8u b=0

* servo amplifier
* PMOS pair, because its inputs sit near 0.25 V
* 10 uA tail from the core line
xta ts pcore vdd vdd sg13_lv_pmos w=5u l=1u ng=1
* weak inversion, 5 uA each
xpa oa xr ts vdd sg13_lv_pmos w=4u l=0.5u ng=1
xpb ob vref ts vdd sg13_lv_pmos w=4u l=0.5u ng=1
* long for gain
xla oa ob vss vss sg13_lv_nmos w=2u l=1u ng=1
xlb ob ob vss vss sg13_lv_nmos w=2u l=1u ng=1
* second stage into the diode that sets the level shifter's current
xmc plsd oa vss vss sg13_lv_nmos w=8u l=1u ng=2
xmd plsd plsd vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
* 3.8 pF dominant pole
xcc oa vss cap_cmim w=50u l=50u
xcp vdd pls cap_cmim w=25u l=25u
* The main level shifter's gate is filtered again, at about 0.7 MHz, to keep the servo's
* noise out of g. The replica takes pls directly, so the loop sees no extra pole.
xrf pls plsf vss rppd w=0.5u l=100u b=0
xcf vdd plsf cap_cmim w=52u l=52u

* wire loads, estimated
* pb, pz and pl lines to the conveyor, 100 um each
cwpb pbf vss 15f
cwpz pzf vss 15f
cwpl pl vss 15f
* sink line over the sinks and the replica, 250 um
cwns nsf vss 38f
* g to the replica side, 60 um
cwg g vss 9f

.ends ccbias
