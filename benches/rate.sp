Watnel full-scale rate
.param vint = 0.55
.param vin_offset = 0.3
.param range = 1
.param trim = 13
.include cells/watnel.spice
.include benches/channel_fixture.spice
.options abstol=1e-14 method=gear

.control
set wr_singlescale
set wr_vecnames
save v(spike) v(vdd)

* high range, about seven periods
tran 1u 20m 0 20u
wrdata rate_high.txt v(spike) v(vdd)

* low range, about six periods
alterparam range = 0
reset
tran 1u 150m 0 50u
wrdata rate_low.txt v(spike) v(vdd)
.endc
.end
