# A mu file of a well fitted inverter
mu = 3.368
beta = 2
