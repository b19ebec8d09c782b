* the low-power range slews and decays about five times slower, so its windows are five times longer
.param scale={speed > 0.5 ? 1 : 5}
.param powerup=10u
.param rest={speed > 0.5 ? 200u : 400u}
.param low=1.15 high=2.15 small=10m load=1u imbalance=1
.param small_step={rest}
.param load_on={rest + 10u*scale} load_off={rest + 20u*scale}
.param rise_idle={rest + 30u*scale} fall_idle={rest + 50u*scale}
.param sense_on={rest + 70u*scale}
.param load_held_on={sense_on + 3u*scale} load_held_off={sense_on + 7u*scale}
.param small_held={sense_on + 8u*scale}
.param rise_held={sense_on + 10u*scale} fall_held={sense_on + 20u*scale}
.param release={sense_on + 30u*scale}
.param sweep={release + 60u*scale} stop={sweep + 55u*scale}
.param maxstep={50n*scale}

* supply, bias and speed ramp up from zero, as in the sign-off benches
vsupply vdd 0 pwl(0 0 {powerup} {vdd})
ibias vdd ibias pwl(0 0 {powerup} 250n)
cbias ibias 0 1p
vspeed speed_drive 0 pwl(0 0 {powerup} {speed*vdd})
rspeed speed_drive speed 1k

* input: a small step and 1 V steps with the sense pairs balanced, then the same with them held apart
vdrive drive 0 pwl(0 {low}
+ {small_step} {low} {small_step + 10n} {low + small}
+ {rise_idle} {low + small} {rise_idle + 10n} {high + small}
+ {fall_idle} {high + small} {fall_idle + 10n} {low + small}
+ {small_held} {low + small} {small_held + 10n} {low}
+ {rise_held} {low} {rise_held + 10n} {high + small}
+ {fall_held} {high + small} {fall_held + 10n} {low + small})
rsource drive inp 1k

* sense pairs: balanced, then held apart by 1 V, then released, then swept slowly through the dead zone
vsensep sensep 0 pwl(0 {low}
+ {sense_on} {low} {sense_on + 10n} {low + imbalance}
+ {release} {low + imbalance} {release + 10n} {low}
+ {sweep} {low} {stop} {low + 0.11})
vsensen sensen 0 {low}

* output stage transconductance from a load current step at rest and one with the boost held; the
* level's volts are the load's amperes
vload load_level 0 pwl(0 0 {load_on} 0 {load_on + 10n} {load} {load_off} {load} {load_off + 10n} 0
+ {load_held_on} 0 {load_held_on + 10n} {load} {load_held_off} {load} {load_held_off + 10n} 0)
gload out 0 load_level 0 1

xcore vdd 0 inp out sensep sensen out ibias speed atrestboost_core
cload out 0 100p

.tran {maxstep} {stop} 0 {maxstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) v(out) v(sensep) v(load_level) i(vsupply) v(xcore.gp) v(xcore.gn) v(xcore.flagp) v(xcore.flagn)
run
wrdata parameters.dat v(drive) v(out) v(sensep) v(load_level) i(vsupply) v(xcore.gp) v(xcore.gn) v(xcore.flagp) v(xcore.flagn)
.endc
.end
