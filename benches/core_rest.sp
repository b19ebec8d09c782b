supply current of the drawn core at rest in the low-power range
.param vdd=3.3
.param powerup=10u stop=400u

.lib cornerMOShv.lib mos_tt
.include spice/atrestboost_core.spice
.options method=gear reltol=1e-5 abstol=1e-13

vsupply vdd 0 pwl(0 0 {powerup} {vdd})
ibias vdd ibias pwl(0 0 {powerup} 250n)
* pin and wire capacitance of the bias source
cbias ibias 0 1p
vspeed speed 0 0

vdrive drive 0 {vdd/2}
rsource drive inp 1k

* follower with the sense inputs tied as the macro ties them
xdut vdd 0 inp out inp out out ibias speed atrestboost_core
cload out 0 100p

.tran 0.2u {stop} 0 0.2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(out) i(vsupply)
run
let supply = -i(vsupply)
wrdata core_rest.dat v(inp) v(out) supply
.endc
.end
