* rebcon start-up: live operating point, then supply ramps of 1 us and 100 us
.include fixture.spice
.param code=8
.param v_start=0 t_ramp=1u
ipd junction 0 dc 0

* The default solver: KLU's operating point fails here at tt and falls back to the ramp's first point.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata startup_op.txt v(out) i(vsupply)
tran 5n 31u 0 20n
wrdata startup_fast.txt v(out) i(vsupply)
alterparam t_ramp=100u
reset
tran 5n 130u 0 20n
wrdata startup_slow.txt v(out) i(vsupply)
.endc
.end
