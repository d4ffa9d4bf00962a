RC low-pass driven by a 10 ns clock, source for the wrdata reader cases
vin in 0 pulse(0 1.8 1n 100p 100p 4.9n 10n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 20n 0 0.5n
wrdata rc_pulse.txt v(in) v(out) i(vin)
.endc
.end
