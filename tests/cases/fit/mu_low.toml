# A mu file just below the least mu
mu = 0.999
