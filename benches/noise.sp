output noise of the follower, 10 Hz to 1 MHz
.param vdd=3.3 speed=0

.lib cornerMOShv.lib mos_tt
.include spice/atrestboost_core.spice
.include spice/atrestboost.spice
.options method=gear reltol=1e-5
* 1 TOhm from every node to ground lets source stepping find the operating point, which
* gmin stepping and the transient fallback miss on the whole macro
.options rshunt=1e12
* klu gives wrong .noise results, so the sparse solver is forced
.options sparse

vsupply vdd 0 {vdd}
ibias vdd ibias 250n
* pin and wire capacitance of the bias source
cbias ibias 0 1p
vspeed speed_drive 0 {speed*vdd}
rspeed speed_drive speed 1k

vdrive drive 0 dc {vdd/2} ac 1
rsource drive inp 1k

xdut vdd 0 inp out out ibias speed atrestboost
cload out 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vdrive dec 50 10 1meg
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
