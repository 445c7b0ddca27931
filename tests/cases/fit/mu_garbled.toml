# A mu file whose table is never closed
mu = 3.4
[delays
rise_ps = [1, 2]
