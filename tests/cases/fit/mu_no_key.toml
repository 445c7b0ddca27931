# A mu file without mu
beta = 2

[delays]
loads_ff = [5, 20]
