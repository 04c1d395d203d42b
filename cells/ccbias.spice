* rebcon ccbias: the conveyor's bias lines, its level-shift servo and their filters

* The servo's output has two ports, plsd (the amplifier's diode) and pls (the replica's
* gate and the filter), which the level above joins, so that the loop bench can open it.
.subckt ccbias g gf nsf pff rn pl plsd pls plsf nsink pcas pcore vdd vss

* sink line
* A core copy into a degenerated diode at the sinks' density, so every sink below carries
* a fixed multiple of the core current with the same rppd drop.
xsrp sr1 pcore vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xsrc ns pcas sr1 vdd sg13_lv_pmos w=20u l=0.5u ng=4
* one unit: 35u of NMOS over 1u by 9.5u of rppd, 22 uA at tt
xsrd ns ns nsr vss sg13_lv_nmos w=35u l=0.5u ng=1
xsrr nsr vss vss rppd w=1u l=9.5u b=0
* 0.3 MHz filter: the line's noise would reach X through every sink
xsrf ns nsf vss rppd w=0.5u l=100u b=0
xsrcap nsf vss cap_cmim w=40u l=40u

* vref
* X is held at vref. It mixes the sink line's diode voltage with a core copy's rppd drop,
* so it rises with temperature about as the X sink's degeneration drop does, and stays low
* at the cold corners, where the level shifter's source has the least room.
xvap vap pcore vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xvapc va pcas vap vdd sg13_lv_pmos w=20u l=0.5u ng=4
xvar va vss vss rppd w=1u l=54u b=0
xvr1 va vref vss rppd w=0.5u l=1050u b=0
xvr2 ns vref vss rppd w=0.5u l=180u b=0
xvr3 vref vss vss rppd w=0.5u l=900u b=0
xcvr vref vss cap_cmim w=73u l=73u

* pf line
* One unit of the PMOS sources: the fold source, mcg's source and their twins at Z and ZB
* are whole numbers of this diode, with the same drop across the same rppd length.
xrpf vdd pft vss rppd w=1u l=28u b=0
xmpf pf pf pft vdd sg13_lv_pmos w=18.4u l=0.3u ng=1
xmpfs pf nsink vss vss sg13_lv_nmos w=10u l=0.5u ng=2
* Filtered to vdd at 0.3 MHz: the line's noise and ripple move every source together, and
* the twins cancel what moves together.
xrpff pf pff vss rppd w=0.5u l=190u b=0
xcpff vdd pff cap_cmim w=110u l=110u

* rn line
* m must sit at Z's level, so that the mirror devices and the twins see matched drains: a
* small current into a diode at mcg's density on a replica of the TIA's input device. The
* PMOS pair that feeds it runs in weak inversion, because rn comes within 0.1 V of vdd at
* ss_cold.
xrnm rnpd nsink vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xrnpd rnpd rnpd vdd vdd sg13_lv_pmos w=400u l=1u ng=16
xrnp rnt rnpd vdd vdd sg13_lv_pmos w=400u l=1u ng=16
xrnd rnt rnt rnm vss sg13_lv_nmos w=160u l=0.13u ng=16
xrnt rnm rnm vss vss sg13_lv_nmos w=7.8u l=0.13u ng=2
xrnf rnt rn vss rppd w=0.5u l=100u b=0
xcrn rn vss cap_cmim w=40u l=40u

* pl line
* lsm sits one rppd drop and the diode's extra overdrive below vdd, and follows it
xrpl vdd plt vss rppd w=0.5u l=20u b=0
xmpl pl pl plt vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmpls pl nsink vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xcpl vdd pl cap_cmim w=20u l=20u

* Z cascode gate
* The Z cascode's gate takes g through a low-pass filter, so dz sits near X and the Z sink
* matches the X sink in Vds. The filter keeps Z ripple off g.
xrg g gf vss rppd w=0.5u l=100u b=0
xcg gf vss cap_cmim w=26u l=26u

* replica of the level shifter and follower
* Its Y is a fixed 14% of the sink line's diode voltage, about the dark level of Y, so the
* replica's X sink sees the main one's headroom.
xryr1 ns yr vss rppd w=0.5u l=480u b=0
xryr2 yr vss vss rppd w=0.5u l=80u b=0
* level shifter at 1/20, follower and sink at 1/13, each with the main device's finger
* width: at l = 0.13u a 3.3u and a 22u finger differ by 80 mV of Vsg
xlsr vss yr gr gr sg13_lv_pmos w=10u l=0.13u ng=2
xlsrs lsmr pls vdd vdd sg13_lv_pmos w=40u l=0.6u ng=2
xlsrc gr pl lsmr vdd sg13_lv_pmos w=4u l=0.13u ng=1
xfxr vdd gr xr vss sg13_lv_nmos w=55.4u l=0.5u ng=2
xsxr xr nsf sxr vss sg13_lv_nmos w=70u l=0.5u ng=2
xrsxr sxr vss vss rppd w=2.4u l=9.5u b=0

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
xcf vdd plsf cap_cmim w=80u l=80u

* wire loads, estimated
* pf, rn and pl lines to the conveyor, 100 um each
cwpf pff vss 15f
cwrn rn vss 15f
cwpl pl vss 15f
* sink line over the sinks and the replica, 250 um
cwns nsf vss 38f
* g to the replica side, 60 um
cwg g vss 9f

.ends ccbias
