* rebcon supply power in the dark, from a transient
.include fixture.spice
.param code=8
ipd junction 0 dc 0

* KLU halves the time of the extracted runs. The noise decks keep the default solver, which .noise needs.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 200n 0 0.1n
wrdata power.txt v(vdd) i(vsupply)
.endc
.end
