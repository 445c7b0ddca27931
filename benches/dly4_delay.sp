* DLY4 delay at its rated load and the nominal input slew

.param vdd=1.8
* a straight ramp whose 20 % to 80 % time is the nominal 0.12 ns
.param slew=0.12n ramp={slew/0.6} trise=0.5n tfall=5n stop=10n
.option method=gear reltol=1e-4

* cell under test
xdut a vgnd vnb vpb vpwr x DLY4
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
vin a 0 pwl(0 0 {trise} 0 {trise+ramp} {vdd} {tfall} {vdd} {tfall+ramp} 0)

* rated load, four unit inputs: the gates of four CLKINV_1
xload1 x vgnd vnb vpb vpwr y1 CLKINV_1
xload2 x vgnd vnb vpb vpwr y2 CLKINV_1
xload3 x vgnd vnb vpb vpwr y3 CLKINV_1
xload4 x vgnd vnb vpb vpwr y4 CLKINV_1

.tran 1p {stop}

* 50 % to 50 %, X rising on A's rise
.meas tran a_rise when v(a)={0.5*vdd} rise=1
.meas tran x_rise when v(x)={0.5*vdd} rise=1
.meas tran a_fall when v(a)={0.5*vdd} fall=1
.meas tran x_fall when v(x)={0.5*vdd} fall=1
.meas tran rise_ps param='(x_rise-a_rise)*1e12'
.meas tran fall_ps param='(x_fall-a_fall)*1e12'

* X's own edges, 20 % to 80 %
.meas tran x_rise20 when v(x)={0.2*vdd} rise=1
.meas tran x_rise80 when v(x)={0.8*vdd} rise=1
.meas tran x_fall80 when v(x)={0.8*vdd} fall=1
.meas tran x_fall20 when v(x)={0.2*vdd} fall=1
.meas tran slew_x_rise_ps param='(x_rise80-x_rise20)*1e12'
.meas tran slew_x_fall_ps param='(x_fall20-x_fall80)*1e12'
.end
