# A mu file whose mu is text
mu = "3.4"
