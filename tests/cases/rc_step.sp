* RC step for the wrdata reader tests
.option method=trap
vin in 0 pulse(0 1.8 0.5n 60p 60p 2.94n 10n)
r1 in out 1k
c1 out 0 0.5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 6n
wrdata rc_step.dat v(in) v(out) i(vin)
.endc
.end
