unity-gain loop phase margin, boost idle
.param vdd=3.3 speed=0 cload=100p

.lib cornerMOShv.lib mos_tt
.include spice/atrestboost_core.spice
.include spice/atrestboost.spice
.options method=gear reltol=1e-5 abstol=1e-13
* 1 TOhm from every node to ground, under 4 pA a node, dates from when source stepping found
* the operating point; the transient below finds it now, and without the shunt the point at tt
* moves by 0.2 percent in supply current
.options rshunt=1e12
* the analysis keeps the operating point that it used, so the check below reads that point
* and the transient that finds it runs once
.options keepopinfo

* decoupled supply, so the transient that finds the operating point powers up over 30 us
vsupply supply 0 {vdd}
rsupply supply vdd 100
csupply vdd 0 300n
ibias vdd ibias 250n
* pin and wire capacitance of the bias source
cbias ibias 0 1p
vspeed speed_drive 0 {speed*vdd}
rspeed speed_drive speed 1k

vdrive drive 0 {vdd/2}
rsource drive inp 1k

* loop closed by the injection source itself, so every operating-point method sees the
* follower; the input gate's impedance is far above the output's
vstimulus inn out dc 0 ac 1

xdut vdd 0 inp inn out ibias speed atrestboost
cload out 0 {cload}

* nodesets at the regulated point; the transient below finds the operating point, and the post
* refuses one that does not regulate
.nodeset v(out)={vdd/2} v(xdut.xcore.gp)={vdd-0.65} v(xdut.xcore.gn)=0.7 v(xdut.xcore.nb)=0.64 v(xdut.xcore.pb)={vdd-0.73}
+ v(xdut.xcore.ncas)=0.72 v(xdut.xcore.pcas)={vdd-0.87} v(xdut.xcore.nsense)=0.6 v(xdut.xcore.psense)={vdd-0.7} v(xdut.xcore.nab)=0.65
+ v(xdut.xcore.pab)={vdd-0.75} v(xdut.xcore.unbiased)=0 v(xdut.xcore.flagp)={vdd} v(xdut.xcore.flagn)=0 v(xdut.xcore.boost)=0.3
.csparam speed={speed}

.control
set num_threads=1
* the operating point comes from 600 us of transient from zero, because gmin and source
* stepping fail on the extracted core and can end away from the regulated point
optran 0 0 0 0.5u 600u 0
set wr_singlescale
set wr_vecnames
save v(inn) v(out) v(inp) v(xdut.xcore.flagp) v(xdut.xcore.flagn) v(vdd) i(vsupply) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.xgm_bottom_left) v(xdut.xcore.xgm_bottom_right) v(xdut.xcore.xgm_top_left) v(xdut.xcore.xgm_top_right) v(xdut.xcore.xgm_mirror_bottom) v(xdut.xcore.xgm_mirror_top)
ac dec 40 1m 100meg
setplot op1
let op_out = v(out)
let op_inp = v(inp)
let op_flagp = v(xdut.xcore.flagp)
let op_flagn = v(xdut.xcore.flagn)
let op_vdd = v(vdd)
let op_supply = -i(vsupply)*1e6
let op_speed = speed
echo "out $&op_out inp $&op_inp flagp $&op_flagp flagn $&op_flagn vdd $&op_vdd supply_ua $&op_supply speed $&op_speed" > op.dat
* fold margins: drain-source voltage of each summing-mirror device and cascode; the drawn
* core is extracted flat, so a net of the gm cell is named xgm_net
let fold_bottom_left = v(xdut.xcore.xgm_bottom_left)
let fold_bottom_right = v(xdut.xcore.xgm_bottom_right)
let fold_top_left = v(vdd) - v(xdut.xcore.xgm_top_left)
let fold_top_right = v(vdd) - v(xdut.xcore.xgm_top_right)
let cascode_bottom_left = v(xdut.xcore.xgm_mirror_bottom) - v(xdut.xcore.xgm_bottom_left)
let cascode_bottom_right = v(xdut.xcore.gn) - v(xdut.xcore.xgm_bottom_right)
let cascode_top_left = v(xdut.xcore.xgm_top_left) - v(xdut.xcore.xgm_mirror_top)
let cascode_top_right = v(xdut.xcore.xgm_top_right) - v(xdut.xcore.gp)
echo "fold_bottom_left $&fold_bottom_left fold_bottom_right $&fold_bottom_right fold_top_left $&fold_top_left fold_top_right $&fold_top_right cascode_bottom_left $&cascode_bottom_left cascode_bottom_right $&cascode_bottom_right cascode_top_left $&cascode_top_left cascode_top_right $&cascode_top_right" > fold.dat
setplot ac1
let ratio = -v(out)/v(inn)
let gain = db(ratio)
let phase = cph(ratio)*180/pi
wrdata stability.dat gain phase
.endc
.end
