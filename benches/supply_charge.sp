* Supply charge: clock pin capacitance and edge energy of CLKINV_1

.param vdd=1.8 cload=40f
.param edge=20p trise=1n tfall=4n before=0.2n span=2.5n
.param cshape=15f wp=0.78
* The default gmin of 1e-12 S would add picoamperes to every junction, which is more than the cell's
* own leakage, and chgtol is far below the femtocoulombs that are measured.
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16 gmin=1e-15

* cell under test, each supply apart
xdut a vgnd vnb vpb vpwr y CLKINV_1
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
cload y 0 {cload}

* The driver is made of kit devices, so an error in the library's own inverter can't hide in it. A
* step into the driver keeps its crowbar charge small, and cshape sets its edge near 0.12 ns.
vin in 0 pwl(0 {vdd} {trise} {vdd} {trise+edge} 0 {tfall} 0 {tfall+edge} {vdd})

* driver of the cell
xdrvn a in drvn drvn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xdrvp a in drvp drvp sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 m=2
cdrv a 0 {cshape}
vdrvp drvp 0 {vdd}
vdrvn drvn 0 0

* its twin with nothing on its output
xrefn r in refn refn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xrefp r in refp refp sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 m=2
cref r 0 {cshape}
vrefp refp 0 {vdd}
vrefn refn 0 0

.tran 1p {tfall+span+before}

* input edges at the cell
.meas tran a_rise20 when v(a)={0.2*vdd} rise=1
.meas tran a_rise50 when v(a)={0.5*vdd} rise=1
.meas tran a_rise80 when v(a)={0.8*vdd} rise=1
.meas tran a_fall80 when v(a)={0.8*vdd} fall=1
.meas tran a_fall50 when v(a)={0.5*vdd} fall=1
.meas tran a_fall20 when v(a)={0.2*vdd} fall=1
.meas tran slew_a_rise_ns param='(a_rise80-a_rise20)*1e9'
.meas tran slew_a_fall_ns param='(a_fall20-a_fall80)*1e9'

* A's charge leaves through the driver's ground when A falls, so that edge reads the ground source.
.meas tran qdrv_rise integ i(vdrvp) from={trise-before} to={trise+span}
.meas tran qref_rise integ i(vrefp) from={trise-before} to={trise+span}
.meas tran qdrv_fall integ i(vdrvn) from={tfall-before} to={tfall+span}
.meas tran qref_fall integ i(vrefn) from={tfall-before} to={tfall+span}
.meas tran cpin_a_rise_ff param='(qref_rise-qdrv_rise)/vdd*1e15'
.meas tran cpin_a_fall_ff param='(qdrv_fall-qref_fall)/vdd*1e15'

* cell supply charge over each edge, Y falling on A's rise
.meas tran qpwr_fall integ i(vvpwr) from={trise-before} to={trise+span}
.meas tran qpb_fall integ i(vvpb) from={trise-before} to={trise+span}
.meas tran qpwr_rise integ i(vvpwr) from={tfall-before} to={tfall+span}
.meas tran qpb_rise integ i(vvpb) from={tfall-before} to={tfall+span}

* leakage of both states, each settled before the next edge
.meas tran ipwr_low find i(vvpwr) at={trise-before}
.meas tran ipb_low find i(vvpb) at={trise-before}
.meas tran ipwr_high find i(vvpwr) at={tfall-before}
.meas tran ipb_high find i(vvpb) at={tfall-before}
.meas tran leakage_a_low_nw param='-(ipwr_low+ipb_low)*vdd*1e9'
.meas tran leakage_a_high_nw param='-(ipwr_high+ipb_high)*vdd*1e9'

* edge energy less leakage, switched at A's 50 % crossing, and less the load's C V^2 on Y's rise
.meas tran energy_y_fall_raw_fj param='-(qpwr_fall+qpb_fall)*vdd*1e15'
.meas tran energy_y_rise_raw_fj param='-(qpwr_rise+qpb_rise)*vdd*1e15'
.meas tran leak_fall_fj param='(leakage_a_low_nw*(a_rise50-trise+before)+leakage_a_high_nw*(trise+span-a_rise50))*1e6'
.meas tran leak_rise_fj param='(leakage_a_high_nw*(a_fall50-tfall+before)+leakage_a_low_nw*(tfall+span-a_fall50))*1e6'
.meas tran energy_y_fall_fj param='energy_y_fall_raw_fj-leak_fall_fj'
.meas tran energy_y_rise_fj param='energy_y_rise_raw_fj-leak_rise_fj-cload*vdd*vdd*1e15'
.meas tran load_ff param='cload*1e15'
.meas tran supply_v param='vdd'
.end
