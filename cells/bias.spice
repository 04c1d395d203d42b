* rebcon bias: constant-gm core and the conveyor's bias lines

.subckt bias nsink pcas pcore ptia pdrv vdd vss

* beta multiplier, K = 8
* about 22 uA at tt; the conveyor's X follower is this device scaled by 30
xmn1 n1 n1 vss vss sg13_lv_nmos w=10u l=0.5u ng=2
* eight units: the larger K keeps gm of xmn1 near ln(K)/R at ss_cold, where the
* body effect and Vds of xmn2 eat into a smaller K
xmn2 m2 n1 nr vss sg13_lv_nmos w=80u l=0.5u ng=16
* about 3.4 kOhm, sets gm of xmn1 over the corners
xrc nr vss vss rppd w=1u l=12.5u b=0
* The cascodes hold the drains of xmp3, xmp4 and xmn2 still when vdd moves, so the loop
* cannot turn channel-length modulation into a supply-dependent current, and xmp3 and
* xmp4 see the same Vds at every corner.
* holds xmn2's drain about 0.25 V above nr
xmn2c pcore ncb m2 vss sg13_lv_nmos w=20u l=0.5u ng=4
* wide for a low Vdsat, since xmp3 and its cascode share 0.6 V at ss_cold
xmp3 m3 pcore vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xmp3c n1 pcas m3 vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmp4 m4 pcore vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xmp4c pcore pcas m4 vdd sg13_lv_pmos w=20u l=0.5u ng=4

* start-up
* Holds su high while n1 is low, so xsui pulls pcore down and feeds n1. Once the core
* runs, xsun pulls su below n1 and xsui is off at every corner.
* weak pull-up, about 1 uA
xsup su vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xsun su n1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xsui pcore su n1 vss sg13_lv_nmos w=0.5u l=1u ng=1
* pcas comes from the core itself, so while the core is dead it also opens the
* core's PMOS cascode
xsuc pcas su vss vss sg13_lv_nmos w=0.5u l=1u ng=1

* NMOS cascode lines
* A core copy into a diode and two resistors: ncb sits about 0.29 V above a Vgs for the
* core's cascode, and ncs about 0.11 V above it for the sink cascodes, whose drains sit
* low: the TIA and driver diodes reach vdd - 0.77 V at ss_hot, and a higher ncs left the
* cascodes in triode there, so the loads' current followed vdd.
xmp8 ncb pcore vdd vdd sg13_lv_pmos w=20u l=1u ng=4
* 8 kOhm
xrb1 ncb ncs vss rppd w=1u l=31u b=0
* 5.2 kOhm
xrb2 ncs nb vss rppd w=1u l=20u b=0
* same density as xmn1
xmn8 nb nb vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* sink line
* the core current, cascoded like the core
xmp5 m5 pcore vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xmp5c nsink pcas m5 vdd sg13_lv_pmos w=20u l=0.5u ng=4
* 1/30 of the X sink
xmn5 nsink nsink vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* TIA and driver sinks
* 50 uA each at tt; the cascodes keep the PMOS diodes in the TIA and driver on vdd
xmtia mt nsink vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xmtiac ptia ncs mt vss sg13_lv_nmos w=20u l=0.5u ng=4
xmdrv md nsink vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xmdrvc pdrv ncs md vss sg13_lv_nmos w=20u l=0.5u ng=4

* PMOS cascode line
* One PMOS diode at about five times the current density of the conveyor's cascodes: pcas
* then sits a Vth and two overdrives below vdd, which leaves the mirror devices just
* saturated and tracks their overdrive over the corners.
* about 10 uA at tt. Long, because the diode's 20 kOhm turns the sink's drain
* conductance into pcas moving against vdd, and a cascode does not fit at the hot corners.
xmn6 pcas nsink vss vss sg13_lv_nmos w=10u l=2u ng=2
xmp6 pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* decoupling, each line to its own rail
xc1 n1 vss cap_cmim w=20u l=20u
xc2 nsink vss cap_cmim w=50u l=50u
xc4 vdd pcas cap_cmim w=36u l=36u
xc5 vdd pcore cap_cmim w=36u l=36u
xc7 ncb vss cap_cmim w=20u l=20u
xc8 ncs vss cap_cmim w=20u l=20u

* wire loads, estimated
* conveyor, TIA and driver bias lines, 300 um each
cwnsink nsink vss 45f
cwpcas pcas vss 45f
cwpcore pcore vss 45f
cwptia ptia vss 30f
cwpdrv pdrv vss 30f

.ends bias
