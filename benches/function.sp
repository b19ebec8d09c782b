follower error over a staircase from 0.3 V to vdd - 0.3 V
.param vdd=3.3 speed=0
.param powerup=10u
.param dwell={speed > 0.5 ? 25u : 100u}
.param low=0.3 stair={(vdd - 0.6)/9} edge=10n rest=50u

.lib cornerMOShv.lib mos_tt
.include spice/atrestboost_core.spice
.include spice/atrestboost.spice
.options method=gear reltol=1e-5 abstol=1e-13

* supply, bias and speed level ramp up from zero, because ngspice finds no operating point of
* the whole macro at full supply and its transient fallback can leave a flag half on
vsupply vdd 0 pwl(0 0 {powerup} {vdd})
ibias vdd ibias pwl(0 0 {powerup} 250n)
* pin and wire capacitance of the bias source
cbias ibias 0 1p
vspeed speed_drive 0 pwl(0 0 {powerup} {speed*vdd})
rspeed speed_drive speed 1k

* ten stairs, each measured at its end
vdrive drive 0 pwl(0 {low}
+ {rest + dwell} {low} {rest + dwell + edge} {low + stair}
+ {rest + 2*dwell} {low + stair} {rest + 2*dwell + edge} {low + 2*stair}
+ {rest + 3*dwell} {low + 2*stair} {rest + 3*dwell + edge} {low + 3*stair}
+ {rest + 4*dwell} {low + 3*stair} {rest + 4*dwell + edge} {low + 4*stair}
+ {rest + 5*dwell} {low + 4*stair} {rest + 5*dwell + edge} {low + 5*stair}
+ {rest + 6*dwell} {low + 5*stair} {rest + 6*dwell + edge} {low + 6*stair}
+ {rest + 7*dwell} {low + 6*stair} {rest + 7*dwell + edge} {low + 7*stair}
+ {rest + 8*dwell} {low + 7*stair} {rest + 8*dwell + edge} {low + 8*stair}
+ {rest + 9*dwell} {low + 8*stair} {rest + 9*dwell + edge} {low + 9*stair})
rsource drive inp 1k

xdut vdd 0 inp out out ibias speed atrestboost
cload out 0 100p

.tran 10n {rest + 10*dwell} 0 {dwell/250}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) v(inp) v(out)
run
let error = v(out) - v(inp)
wrdata function.dat v(drive) error
.endc
.end
