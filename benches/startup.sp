start-up of the follower from a supply and bias ramp
.param vdd=3.3 speed=0
.param ramp=10u stop=250u

.lib cornerMOShv.lib mos_tt
.include spice/atrestboost_core.spice
.include spice/atrestboost.spice
.options method=gear reltol=1e-5 abstol=1e-13

* supply, bias and speed level rise together
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
ibias vdd ibias pwl(0 0 {ramp} 250n)
* pin and wire capacitance of the bias source
cbias ibias 0 1p
vspeed speed_drive 0 pwl(0 0 {ramp} {speed*vdd})
rspeed speed_drive speed 1k

vdrive drive 0 {vdd/2}
rsource drive inp 1k

xdut vdd 0 inp out out ibias speed atrestboost
cload out 0 100p

.tran 10n {stop} 0 50n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(inp) v(out)
run
wrdata startup.dat v(vdd) v(inp) v(out)
.endc
.end
