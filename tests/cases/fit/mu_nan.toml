# A mu file whose mu is not a number
mu = nan
