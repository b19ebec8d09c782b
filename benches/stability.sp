unity-gain loop phase margin, boost idle
.param vdd=3.3 speed=0 cload=100p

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

* loop broken at the gate of inn and closed at dc only, through a filter with its corner
* near 1e-10 Hz; a huge inductor from out to inn gave garbage with the sparse solver
rfeedback out filtered 1e9
cfeedback filtered 0 1e3
efeedback inn stimulus filtered 0 1
vstimulus stimulus 0 dc 0 ac 1

xdut vdd 0 inp inn out ibias speed atrestboost
cload out 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inn) v(out)
ac dec 40 1m 100meg
let ratio = -v(out)/v(inn)
let gain = db(ratio)
let phase = cph(ratio)*180/pi
wrdata stability.dat gain phase
.endc
.end
