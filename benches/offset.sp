offset and rest power of the follower at one input level
.param vdd=3.3 speed=0 vcm=1.65
.param powerup=10u
.param stop=300u

.lib cornerMOShv.lib mos_tt
.include spice/atrestboost_core.spice
.include spice/atrestboost.spice
.options method=gear reltol=1e-5 abstol=1e-13

* supply, bias and speed level ramp up from zero, because ngspice finds no operating point of
* the whole macro at full supply and its transient fallback can leave a flag half on
vsupply vdd 0 pwl(0 0 {powerup} {vdd})
* ibias follows the supply, since with both rising together one mismatch sample in 2400 stopped
* with a time step too small at ibias
ibias vdd ibias pwl(0 0 {powerup} 0 {2*powerup} 250n)
* pin and wire capacitance of the bias source
cbias ibias 0 1p
vspeed speed_drive 0 pwl(0 0 {powerup} {speed*vdd})
rspeed speed_drive speed 1k

vdrive drive 0 {vcm}
rsource drive inp 1k

xdut vdd 0 inp out out ibias speed atrestboost
cload out 0 100p

.tran 1u {stop} 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(out) v(vdd) i(vsupply)
run
let error = v(out) - v(inp)
let power = -v(vdd)*i(vsupply)
wrdata offset.dat error power
.endc
.end
