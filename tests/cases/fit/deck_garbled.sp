* A deck whose control block calls a command that ngspice does not have
v1 a 0 1
r1 a 0 1k
.control
tarn 1e-12 1e-9
quit
.endc
.end
