* rebcon sample surround: cells, photodiode, supply, tester source, trim pins and load
.include ../cells/ccii.spice
.include ../cells/ccbias.spice
.include ../cells/rcomp.spice
.include ../cells/tia.spice
.include ../cells/driver.spice
.include ../cells/bias.spice
.include ../cells/rebcon.spice
.include photodiode.spice

* defaults, overridden by the bench below its include
.param code=8
.param r_link=1m i_test=0 ac_test=0 ac_supply=0 v_start={vdd} t_ramp=1u
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supply with its source resistance
vsupply supply 0 dc {vdd} ac {ac_supply} pwl(0 {v_start} {t_ramp} {vdd})
rsupply supply vdd 0.1

* trim pins: high pins follow the macro's own vdd, ripple included, as from a fuse block
etrim0 trim0 0 vdd 0 {bit0}
etrim1 trim1 0 vdd 0 {bit1}
etrim2 trim2 0 vdd 0 {bit2}
etrim3 trim3 0 vdd 0 {bit3}

* photodiode on in; r_link opens it for the tester
xpd pad junction 0 photodiode
rlink pad in {r_link}

itest 0 in dc {i_test} ac {ac_test}
cload out 0 0.5p
