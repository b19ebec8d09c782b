quiescent power over a slow input ramp
.param vdd=3.3 speed=0
.param powerup=10u
.param rest=300u ramp=10m hold=200u
.param start=0.3 finish={vdd - 0.3}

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

* the ramp charges 100 pF at 0.27 mV/us, which adds 0.09 uW
vdrive drive 0 pwl(0 {start} {rest} {start} {rest + ramp} {finish})
rsource drive inp 1k

xdut vdd 0 inp out out ibias speed atrestboost
cload out 0 100p

.tran 1u {rest + ramp + hold} 0 2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) v(vdd) i(vsupply)
run
let power = -v(vdd)*i(vsupply)
wrdata quiescent.dat v(drive) power
.endc
.end
