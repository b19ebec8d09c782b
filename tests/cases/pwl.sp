known settling waveform for the wrdata and settle tests
* 1.15 V to 2.15 V at 10 us, then a first-order tail of 1 us
vdrive drive 0 pwl(0 1.15 10u 1.15 10.01u 2.15)
rtail drive out 1k
ctail out 0 1n
.tran 10n 40u 0 10n
.control
set wr_singlescale
set wr_vecnames
run
wrdata pwl.dat v(drive) v(out)
.endc
.end
