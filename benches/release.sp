boost release after settling on steps to and from each rail
.param vdd=3.3 speed=0
.param powerup=10u
* the fast range is whole about 150 us after power-up, once its ramp has charged at 25 nA
.param rest={speed > 0.5 ? 200u : 400u}
.param dwell={speed > 0.5 ? 50u : 150u}
.param mid={vdd/2} low=0.3 high={vdd - 0.3}
.param t1={rest} t2={rest + dwell} t3={rest + 2*dwell} t4={rest + 3*dwell} stop={rest + 4*dwell}
.param maxstep={dwell/500}

.lib cornerMOShv.lib mos_tt
.include spice/atrestboost_core.spice
.include spice/atrestboost.spice
.options method=gear reltol=1e-5 abstol=1e-13

* supply, bias and speed level ramp up from zero, because ngspice finds no operating point of
* the whole macro at full supply
vsupply vdd 0 pwl(0 0 {powerup} {vdd})
ibias vdd ibias pwl(0 0 {powerup} 250n)
* pin and wire capacitance of the bias source
cbias ibias 0 1p
vspeed speed_drive 0 pwl(0 0 {powerup} {speed*vdd})
rspeed speed_drive speed 1k

* to the low rail and back, then to the high rail and back
vdrive drive 0 pwl(0 {mid} {t1} {mid} {t1 + 10n} {low} {t2} {low} {t2 + 10n} {mid}
+ {t3} {mid} {t3 + 10n} {high} {t4} {high} {t4 + 10n} {mid})
rsource drive inp 1k

xdut vdd 0 inp out out ibias speed atrestboost
cload out 0 100p

.tran 10n {stop} 0 {maxstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) v(out) i(vsupply)
run
let supply = -i(vsupply)
wrdata release.dat v(drive) v(out) supply
.endc
.end
