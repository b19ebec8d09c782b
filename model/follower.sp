.param powerup=10u
.param rest={speed > 0.5 ? 200u : 400u}
.param window={speed > 0.5 ? 60u : 300u}
.param rise={rest} fall={rest + window} stop={rest + 2*window}
.param maxstep={window/500}

* supply, bias, speed and step as in the settle bench
vsupply vdd 0 pwl(0 0 {powerup} {vdd})
ibias vdd ibias pwl(0 0 {powerup} 250n)
cbias ibias 0 1p
vspeed speed_drive 0 pwl(0 0 {powerup} {speed*vdd})
rspeed speed_drive speed 1k
vdrive drive 0 pwl(0 1.15 {rise} 1.15 {rise + 10n} 2.15 {fall} 2.15 {fall + 10n} 1.15)
rsource drive inp 1k

xcore vdd 0 inp out inp out out ibias speed atrestboost_core
cload out 0 100p

.tran 10n {stop} 0 {maxstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) v(out)
run
wrdata follower.dat v(drive) v(out)
.endc
.end
