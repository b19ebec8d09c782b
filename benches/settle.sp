settle of the follower on a 1.0 V step up and down
.param vdd=3.3 speed=0 cload=100p
* resistive load to mid-supply beside the 100 pF, open unless a row sets it
.param rload=1e15
.param powerup=10u
* the start-up boost has decayed before the first step, and the first step's before the second;
* the fast range is whole about 150 us after power-up, once its ramp has charged at 25 nA
.param rest={speed > 0.5 ? 200u : 400u}
* a resistive load moves the output while the boost decays, so its window also holds that drift
* and the return to the final value
.param window={rload < 1e12 ? (speed > 0.5 ? 100u : 400u) : (speed > 0.5 ? 60u : 300u)}
.param rise={rest} fall={rest + window} stop={rest + 2*window}
.param maxstep={window/500}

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

* step
vdrive drive 0 pwl(0 1.15 {rise} 1.15 {rise + 10n} 2.15 {fall} 2.15 {fall + 10n} 1.15)
rsource drive inp 1k

xdut vdd 0 inp out out ibias speed atrestboost
cload out 0 {cload}
rload out mid {rload}
vmid mid 0 {vdd/2}

.tran 10n {stop} 0 {maxstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the supply current is for the datasheet's settling plot
save v(drive) v(out) i(vsupply)
run
wrdata settle.dat v(drive) v(out) i(vsupply)
.endc
.end
