* rebcon supply to output, photodiode on in, ripple on vdd and on the high trim pins
.include fixture.spice
.param code=8
.param ac_supply=1
ipd junction 0 dc 0

* KLU halves the time of the extracted runs. The noise decks keep the default solver, which .noise needs.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 100meg
wrdata psr.txt v(out) v(in) v(vdd)
.endc
.end
