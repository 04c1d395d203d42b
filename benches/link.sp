* rebcon 155 Mb/s PRBS-7 link through the whole macro
.include fixture.spice
.param code=8
.include link_pattern.spice

* KLU halves the time of the extracted runs. The noise decks keep the default solver, which .noise needs.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n 1.2u 0 0.1n
wrdata link.txt v(out)
.endc
.end
