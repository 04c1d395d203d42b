* rebcon input impedance at in, photodiode open, and the photodiode's own impedance
.include fixture.spice
.param code=8
.param r_link=1e12 ac_test=1
ipd junction 0 dc 0

* reference photodiode, driven alone
xpdref pdref jref 0 photodiode
iref 0 pdref dc 0 ac 1

* KLU halves the time of the extracted runs. The noise decks keep the default solver, which .noise needs.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 10g
wrdata input.txt v(in) v(pdref)
.endc
.end
