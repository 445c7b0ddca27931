# FILL_2 has no devices.
