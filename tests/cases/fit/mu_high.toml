# A mu file just above the greatest mu
mu = 10.001
