* A deck that runs but writes no waveform
v1 a 0 1
r1 a 0 1k
.control
op
print v(a)
quit
.endc
.end
