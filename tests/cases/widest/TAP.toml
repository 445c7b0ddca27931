# TAP has no devices.
