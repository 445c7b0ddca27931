# Stated delay with a figure that is no number
[stated]
run = "written for a test"
tt_025C_1v80 = { rise_ps = 800.0, fall_ps = nan }
ss_100C_1v60 = { rise_ps = 1200.0, fall_ps = 1300.0 }
