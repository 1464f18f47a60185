* template cut inside a placeholder
R1 in out ${r}
C1 out 0 ${c}
.control
set num_threads=1
tran ${st