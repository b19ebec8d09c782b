settle of the follower on a 1.0 V step up and down
.param vdd=3.3 speed=0
.param powerup=10u
.param rest={speed > 0.5 ? 60u : 100u}
.param window={speed > 0.5 ? 40u : 100u}
.param rise={rest} fall={rest + window} stop={rest + 2*window}
.param maxstep={window/2000}

.lib cornerMOShv.lib mos_tt
.include spice/atrestboost_core.spice
.include spice/atrestboost.spice
.options method=gear reltol=1e-5

* supply, bias and speed level ramp up from zero, because ngspice finds no operating point of
* the whole macro at full supply and its transient fallback can leave a flag half on
vsupply vdd 0 pwl(0 0 {powerup} {vdd})
ibias vdd ibias pwl(0 0 {powerup} 250n)
* pin and wire capacitance of the bias source
cbias ibias 0 1p
vspeed speed_drive 0 pwl(0 0 {powerup} {speed*vdd})
rspeed speed_drive speed 1k

* step
vdrive drive 0 pwl(0 1.15 {rise} 1.15 {rise + 10n} 2.15 {fall} 2.15 {fall + 10n} 1.15)
rsource drive inp 1k

xdut vdd 0 inp out out ibias speed atrestboost
cload out 0 100p

.tran 10n {stop} 0 {maxstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) v(out)
run
wrdata settle.dat v(drive) v(out)
.endc
.end
