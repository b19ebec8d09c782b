output excursion at rest for a speed change each way
.param vdd=3.3
.param powerup=10u
* each window holds the whole range ramp, which comes within 1 percent of vdd 166 us after a change to fast
.param rest=400u window=200u
.param to_fast={rest} to_lowpower={rest + window} stop={rest + 2*window}
.param maxstep={window/1000}

.lib cornerMOShv.lib mos_tt
.include spice/atrestboost_core.spice
.include spice/atrestboost.spice
.options method=gear reltol=1e-5 abstol=1e-13

* supply and bias ramp up from zero, because ngspice finds no operating point of the whole
* macro at full supply
vsupply vdd 0 pwl(0 0 {powerup} {vdd})
ibias vdd ibias pwl(0 0 {powerup} 250n)
* pin and wire capacitance of the bias source
cbias ibias 0 1p

* low power, then fast, then low power again
vspeed speed_drive 0 pwl(0 0 {to_fast} 0 {to_fast + 10n} {vdd} {to_lowpower} {vdd} {to_lowpower + 10n} 0)
rspeed speed_drive speed 1k

vdrive drive 0 {vdd/2}
rsource drive inp 1k

xdut vdd 0 inp out out ibias speed atrestboost
cload out 0 100p

.tran 10n {stop} 0 {maxstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(speed_drive) v(inp) v(out)
run
wrdata toggle.dat v(speed_drive) v(inp) v(out)
.endc
.end
