* rebcon conveyor operating point in the dark: X, Y and the node voltages of the conveyor
.include fixture.spice
.param code=8
ipd junction 0 dc 0

* KLU halves the time of the extracted runs. The noise decks keep the default solver, which .noise needs.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(in) v(xdut.xcore.y)
.endc
.end
