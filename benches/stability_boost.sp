unity-gain loop phase margin with the boost held at its peak
.param vdd=3.3 speed=0 cload=100p
.param imbalance=0.2

.lib cornerMOShv.lib mos_tt
.include spice/atrestboost_core.spice
.include spice/atrestboost.spice
.options method=gear reltol=1e-5
* 1 TOhm from every node to ground lets source stepping find the operating point, which
* gmin stepping and the transient fallback miss on the whole macro
.options rshunt=1e12

vsupply vdd 0 {vdd}
ibias vdd ibias 250n
* pin and wire capacitance of the bias source
cbias ibias 0 1p
vspeed speed_drive 0 {speed*vdd}
rspeed speed_drive speed 1k

vdrive drive 0 {vdd/2}
rsource drive inp 1k

* sense pairs held apart, so the boost stays at its peak as a dc bias
vsensep sensep_drive 0 {vdd/2 + imbalance/2}
rsensep sensep_drive sensep 1k
vsensen sensen_drive 0 {vdd/2 - imbalance/2}
rsensen sensen_drive sensen 1k

* loop broken at the gate of inn and closed at dc only, through a filter with its corner
* near 1e-10 Hz; a huge inductor from out to inn gave garbage with the sparse solver
rfeedback out filtered 1e9
cfeedback filtered 0 1e3
efeedback inn stimulus filtered 0 1
vstimulus stimulus 0 dc 0 ac 1

xdut vdd 0 inp inn sensep sensen out ibias speed atrestboost_core
cload out 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inn) v(out) i(vsupply) v(vdd) v(xdut.gp) v(xdut.gn) v(xdut.xgm.bottom_left) v(xdut.xgm.bottom_right) v(xdut.xgm.top_left) v(xdut.xgm.top_right) v(xdut.xgm.mirror_bottom) v(xdut.xgm.mirror_top)
op
let supply_ua = -i(vsupply)*1e6
print supply_ua

* fold margins: drain-source voltage of each summing-mirror device and cascode
let fold_bottom_left = v(xdut.xgm.bottom_left)
let fold_bottom_right = v(xdut.xgm.bottom_right)
let fold_top_left = v(vdd) - v(xdut.xgm.top_left)
let fold_top_right = v(vdd) - v(xdut.xgm.top_right)
let cascode_bottom_left = v(xdut.xgm.mirror_bottom) - v(xdut.xgm.bottom_left)
let cascode_bottom_right = v(xdut.gn) - v(xdut.xgm.bottom_right)
let cascode_top_left = v(xdut.xgm.top_left) - v(xdut.xgm.mirror_top)
let cascode_top_right = v(xdut.xgm.top_right) - v(xdut.gp)
echo "fold_bottom_left $&fold_bottom_left fold_bottom_right $&fold_bottom_right fold_top_left $&fold_top_left fold_top_right $&fold_top_right cascode_bottom_left $&cascode_bottom_left cascode_bottom_right $&cascode_bottom_right cascode_top_left $&cascode_top_left cascode_top_right $&cascode_top_right" > fold.dat
ac dec 40 1m 100meg
let ratio = -v(out)/v(inn)
let gain = db(ratio)
let phase = cph(ratio)*180/pi
wrdata stability_boost.dat gain phase
.endc
.end
