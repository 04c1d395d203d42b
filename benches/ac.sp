* rebcon transimpedance from the photocurrent to out
.include fixture.spice
.param code=8
ipd junction 0 dc 0 ac 1

* KLU halves the time of the extracted runs. The noise decks keep the default solver, which .noise needs.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 3g
wrdata ac.txt v(out)
.endc
.end
