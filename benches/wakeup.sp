settling over a duty-cycled sequence of steps and output kicks
.param vdd=3.3 speed=0
.param powerup=10u
.param dwell={speed > 0.5 ? 40u : 160u}
* the fast range is whole about 150 us after power-up, once its ramp has charged at 25 nA
.param rest={speed > 0.5 ? 200u : 400u}
.param mid={vdd/2} low=0.3 high={vdd - 0.3}
.param edge=10n

* steps 1 to 21 start one dwell apart; a big step to a rail is followed by two dwells, so the
* boost has decayed before the small steps at the dead-zone edge
.param t1={rest} t2={rest + dwell} t3={rest + 2*dwell} t4={rest + 3*dwell}
.param t5={rest + 4*dwell} t6={rest + 5*dwell} t7={rest + 6*dwell} t8={rest + 7*dwell}
.param t9={rest + 8*dwell} t10={rest + 9*dwell} t11={rest + 10*dwell} t12={rest + 11*dwell}
.param t13={rest + 12*dwell} t14={rest + 13*dwell} t15={rest + 14*dwell} t16={rest + 15*dwell}
.param t17={rest + 16*dwell} t18={rest + 17*dwell} t19={rest + 18*dwell} t20={rest + 19*dwell}
.param t21={rest + 20*dwell} t22={t21 + dwell} t23={t22 + 2*dwell} t24={t23 + dwell}
.param t25={t24 + dwell} t26={t25 + dwell} t27={t26 + dwell} t28={t27 + dwell}
.param t29={t28 + dwell} t30={t29 + 2*dwell} t31={t30 + dwell} t32={t31 + dwell}
.param t33={t32 + dwell} t34={t33 + dwell} t35={t34 + dwell} t36={t35 + dwell}
.param t37={t36 + 2*dwell} t38={t37 + dwell} stop={t38 + dwell}
.param maxstep={dwell/500}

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

* steps 1 to 20 go up and back at mid-supply: 2, 5, 10, 15, 20, 30, 50, 100, 300 mV and 1 V
* steps 21 to 35 sit at the dead-zone edge, which the deadzone sweep finds between 26 mV (cold)
* and 42 mV (hot): 42 mV at mid-supply, 34, 38 and 42 mV up from the low rail, 26, 30 and
* 34 mV down from the high rail
vdrive drive 0 pwl(0 {mid}
+ {t1} {mid} {t1 + edge} {mid + 2m}
+ {t2} {mid + 2m} {t2 + edge} {mid}
+ {t3} {mid} {t3 + edge} {mid + 5m}
+ {t4} {mid + 5m} {t4 + edge} {mid}
+ {t5} {mid} {t5 + edge} {mid + 10m}
+ {t6} {mid + 10m} {t6 + edge} {mid}
+ {t7} {mid} {t7 + edge} {mid + 15m}
+ {t8} {mid + 15m} {t8 + edge} {mid}
+ {t9} {mid} {t9 + edge} {mid + 20m}
+ {t10} {mid + 20m} {t10 + edge} {mid}
+ {t11} {mid} {t11 + edge} {mid + 30m}
+ {t12} {mid + 30m} {t12 + edge} {mid}
+ {t13} {mid} {t13 + edge} {mid + 50m}
+ {t14} {mid + 50m} {t14 + edge} {mid}
+ {t15} {mid} {t15 + edge} {mid + 100m}
+ {t16} {mid + 100m} {t16 + edge} {mid}
+ {t17} {mid} {t17 + edge} {mid + 300m}
+ {t18} {mid + 300m} {t18 + edge} {mid}
+ {t19} {mid} {t19 + edge} {mid + 1}
+ {t20} {mid + 1} {t20 + edge} {mid}
+ {t21} {mid} {t21 + edge} {mid + 42m}
+ {t22} {mid + 42m} {t22 + edge} {low}
+ {t23} {low} {t23 + edge} {low + 34m}
+ {t24} {low + 34m} {t24 + edge} {low}
+ {t25} {low} {t25 + edge} {low + 38m}
+ {t26} {low + 38m} {t26 + edge} {low}
+ {t27} {low} {t27 + edge} {low + 42m}
+ {t28} {low + 42m} {t28 + edge} {low}
+ {t29} {low} {t29 + edge} {high}
+ {t30} {high} {t30 + edge} {high - 26m}
+ {t31} {high - 26m} {t31 + edge} {high}
+ {t32} {high} {t32 + edge} {high - 30m}
+ {t33} {high - 30m} {t33 + edge} {high}
+ {t34} {high} {t34 + edge} {high - 34m}
+ {t35} {high - 34m} {t35 + edge} {high}
+ {t36} {high} {t36 + edge} {mid})
rsource drive inp 1k

* steps 37 and 38 put 10 pC into the output and take it out again
vkick kick 0 pwl(0 0
+ {t37} 0 {t37 + 1n} 1 {t37 + 10n} 1 {t37 + 11n} 0
+ {t38} 0 {t38 + 1n} -1 {t38 + 10n} -1 {t38 + 11n} 0)
gkick 0 out kick 0 1m

xdut vdd 0 inp out out ibias speed atrestboost
cload out 0 100p

.tran 10n {stop} 0 {maxstep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drive) v(kick) v(out)
run
wrdata wakeup.dat v(drive) v(kick) v(out)
.endc
.end
