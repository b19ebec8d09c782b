largest unboosted step at one input level
.param vdd=3.3 speed=0 level=0.3 direction=1
.param powerup=10u
.param rest={speed > 0.5 ? 100u : 400u}
.param dwell={speed > 0.5 ? 60u : 250u}
* level 0 means mid-supply, a negative level counts down from vdd
.param base={level == 0 ? vdd/2 : (level < 0 ? vdd + level : level)}
.param maxstep={dwell/1000}
.param stop={rest + 28*dwell}

.lib cornerMOShv.lib mos_tt
.include spice/atrestboost_core.spice
.include spice/atrestboost.spice
.options method=gear reltol=1e-5 abstol=1e-13

* supply, bias and speed level ramp up from zero
vsupply vdd 0 pwl(0 0 {powerup} {vdd})
ibias vdd ibias pwl(0 0 {powerup} 250n)
cbias ibias 0 1p
vspeed speed_drive 0 pwl(0 0 {powerup} {speed*vdd})
rspeed speed_drive speed 1k

* away from the level and back by 10, 14, ... 62 mV, one dwell each
.param s1=10m s2=14m s3=18m s4=22m s5=26m s6=30m s7=34m s8=38m s9=42m s10=46m s11=50m s12=54m s13=58m s14=62m
vdrive drive 0 pwl(0 {base}
+ {rest + 0*dwell} {base} {rest + 0*dwell + 10n} {base + direction*s1}
+ {rest + 1*dwell} {base + direction*s1} {rest + 1*dwell + 10n} {base}
+ {rest + 2*dwell} {base} {rest + 2*dwell + 10n} {base + direction*s2}
+ {rest + 3*dwell} {base + direction*s2} {rest + 3*dwell + 10n} {base}
+ {rest + 4*dwell} {base} {rest + 4*dwell + 10n} {base + direction*s3}
+ {rest + 5*dwell} {base + direction*s3} {rest + 5*dwell + 10n} {base}
+ {rest + 6*dwell} {base} {rest + 6*dwell + 10n} {base + direction*s4}
+ {rest + 7*dwell} {base + direction*s4} {rest + 7*dwell + 10n} {base}
+ {rest + 8*dwell} {base} {rest + 8*dwell + 10n} {base + direction*s5}
+ {rest + 9*dwell} {base + direction*s5} {rest + 9*dwell + 10n} {base}
+ {rest + 10*dwell} {base} {rest + 10*dwell + 10n} {base + direction*s6}
+ {rest + 11*dwell} {base + direction*s6} {rest + 11*dwell + 10n} {base}
+ {rest + 12*dwell} {base} {rest + 12*dwell + 10n} {base + direction*s7}
+ {rest + 13*dwell} {base + direction*s7} {rest + 13*dwell + 10n} {base}
+ {rest + 14*dwell} {base} {rest + 14*dwell + 10n} {base + direction*s8}
+ {rest + 15*dwell} {base + direction*s8} {rest + 15*dwell + 10n} {base}
+ {rest + 16*dwell} {base} {rest + 16*dwell + 10n} {base + direction*s9}
+ {rest + 17*dwell} {base + direction*s9} {rest + 17*dwell + 10n} {base}
+ {rest + 18*dwell} {base} {rest + 18*dwell + 10n} {base + direction*s10}
+ {rest + 19*dwell} {base + direction*s10} {rest + 19*dwell + 10n} {base}
+ {rest + 20*dwell} {base} {rest + 20*dwell + 10n} {base + direction*s11}
+ {rest + 21*dwell} {base + direction*s11} {rest + 21*dwell + 10n} {base}
+ {rest + 22*dwell} {base} {rest + 22*dwell + 10n} {base + direction*s12}
+ {rest + 23*dwell} {base + direction*s12} {rest + 23*dwell + 10n} {base}
+ {rest + 24*dwell} {base} {rest + 24*dwell + 10n} {base + direction*s13}
+ {rest + 25*dwell} {base + direction*s13} {rest + 25*dwell + 10n} {base}
+ {rest + 26*dwell} {base} {rest + 26*dwell + 10n} {base + direction*s14}
+ {rest + 27*dwell} {base + direction*s14} {rest + 27*dwell + 10n} {base})
rsource drive inp 1k

xdut vdd 0 inp out out ibias speed atrestboost
cload out 0 100p

.tran 10n {stop} 0 {maxstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) v(out) i(vsupply)
run
let supply = -i(vsupply)
wrdata deadzone.dat v(drive) v(out) supply
.endc
.end
