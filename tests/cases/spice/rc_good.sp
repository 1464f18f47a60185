* rc step, one good measurement
V1 in 0 PULSE(0 1 1n 10p 10p 5n 20n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 1p 10n
meas tran tau trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
let slow = tau*2
echo "farwire: tau = $&tau"
echo "farwire: slow = $&slow"
.endc
.end
