supply current while ibias is absent, and settling once it arrives in either order
.param vdd=3.3 speed=0
.param ramp=10u
.param late=100u early_supply=50u stop=250u
.param maxstep=0.2u

.lib cornerMOShv.lib mos_tt
.include spice/atrestboost_core.spice
.include spice/atrestboost.spice
.options method=gear reltol=1e-5 abstol=1e-13

* supply first, ibias late
vsupply_late vdd_late 0 pwl(0 0 {ramp} {vdd})
* the meter reads the bias current, which still counts against the supply
vmeter_late vdd_late meter_late 0
ibias_late meter_late ibias_late pwl(0 0 {late} 0 {late + ramp} 250n)
cbias_late ibias_late 0 1p
vspeed_late speed_drive_late 0 pwl(0 0 {ramp} {speed*vdd})
rspeed_late speed_drive_late speed_late 1k
vdrive_late drive_late 0 {vdd/2}
rsource_late drive_late inp_late 1k
xlate vdd_late 0 inp_late out_late out_late ibias_late speed_late atrestboost
cload_late out_late 0 100p

* ibias first, supply late; the bias source still counts against the supply
vsupply_early vdd_early 0 pwl(0 0 {early_supply} 0 {early_supply + ramp} {vdd})
ibias_early vdd_early ibias_early pwl(0 0 {ramp} 250n)
cbias_early ibias_early 0 1p
vspeed_early speed_drive_early 0 pwl(0 0 {early_supply} 0 {early_supply + ramp} {speed*vdd})
rspeed_early speed_drive_early speed_early 1k
vdrive_early drive_early 0 pwl(0 0 {early_supply} 0 {early_supply + ramp} {vdd/2})
rsource_early drive_early inp_early 1k
xearly vdd_early 0 inp_early out_early out_early ibias_early speed_early atrestboost
cload_early out_early 0 100p

.tran 10n {stop} 0 {maxstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply_late) i(vmeter_late) v(out_late) v(inp_late) v(vdd_early) v(out_early) v(inp_early)
run
let supply_late = -i(vsupply_late)
let bias_late = i(vmeter_late)
wrdata bias_order.dat supply_late bias_late v(out_late) v(inp_late) v(vdd_early) v(out_early) v(inp_early)
.endc
.end
