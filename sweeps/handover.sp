tail currents of the two input pairs over a slow input ramp
.param vdd=3.3 speed=0
.param powerup=10u rest=400u ramp=4m
.param start=0.3 finish={vdd - 0.3}

.lib cornerMOShv.lib mos_tt
.include spice/atrestboost_core.spice
.include spice/atrestboost.spice
.options method=gear reltol=1e-5 abstol=1e-13

vsupply vdd 0 pwl(0 0 {powerup} {vdd})
ibias vdd ibias pwl(0 0 {powerup} 250n)
cbias ibias 0 1p
vspeed speed_drive 0 pwl(0 0 {powerup} {speed*vdd})
rspeed speed_drive speed 1k

* slow enough that the loop follows without the boost
vdrive drive 0 pwl(0 {start} {rest} {start} {rest + ramp} {finish})
rsource drive inp 1k

xdut vdd 0 inp out out ibias speed atrestboost
cload out 0 100p

.tran 1u {rest + ramp} 0 2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) @n.xdut.xcore.xgm.xmtailn.nsg13_hv_nmos[ids] @n.xdut.xcore.xgm.xmtailp.nsg13_hv_pmos[ids]
run
let nmos_tail = @n.xdut.xcore.xgm.xmtailn.nsg13_hv_nmos[ids]
let pmos_tail = @n.xdut.xcore.xgm.xmtailp.nsg13_hv_pmos[ids]
wrdata handover.dat v(drive) nmos_tail pmos_tail
.endc
.end
