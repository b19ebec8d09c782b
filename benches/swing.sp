output swing into 100 kOhm to mid-supply
.param vdd=3.3 speed=0
.param powerup=10u
.param rest=100u hold=200u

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

* input to the low rail, then to the high rail
vdrive drive 0 pwl(0 {vdd/2} {rest} {vdd/2} {rest + 10n} 0 {rest + hold} 0 {rest + hold + 10n} {vdd})
rsource drive inp 1k

xdut vdd 0 inp out out ibias speed atrestboost
cload out 0 100p
vmid mid 0 {vdd/2}
rload out mid 100k

.tran 10n {rest + 2*hold} 0 200n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) v(vdd) v(out)
run
wrdata swing.dat v(drive) v(vdd) v(out)
.endc
.end
