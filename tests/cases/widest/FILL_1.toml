# FILL_1 has no devices.
