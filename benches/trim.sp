* rebcon trim measurement: 50 uA forced into and out of in, photodiode open
.include fixture.spice
.param code=8
.param r_link=1e12
ipd junction 0 dc 0

* KLU halves the time of the extracted runs. The noise decks keep the default solver, which .noise needs.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc itest -50u 50u 100u
wrdata trim.txt v(in)
.endc
.end
