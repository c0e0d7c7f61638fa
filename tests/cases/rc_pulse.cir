rc_pulse: pulse into an RC, written for the nosmeas header and crossing tests
v1 in 0 pulse(0 1 1n 100p 100p 2n 5n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 12n
wrdata rc_pulse.txt v(in) v(out)
.endc
.end
