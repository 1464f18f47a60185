* rc step, one meas that never triggers and one echo of a missing vector
V1 in 0 PULSE(0 1 1n 10p 10p 5n 20n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 1p 10n
meas tran tau trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran never trig v(in) val=5 rise=1 targ v(out) val=0.5 rise=1
echo "farwire: tau = $&tau"
echo "farwire: never = $&never"
echo "farwire: ghost = $&ghost"
.endc
.end
