Watnel silence below the intercept
.param vint = 0.55
.param vin_offset = -0.05
.param range = 1
.param trim = 13
.include cells/watnel.spice
.include benches/channel_fixture.spice
.options abstol=1e-14 method=gear

.control
set wr_singlescale
set wr_vecnames
save v(spike) v(vdd)

* half a second in each range
tran 10u 0.5 0 100u
wrdata silent_high.txt v(spike) v(vdd)
alterparam range = 0
reset
tran 10u 0.5 0 100u
wrdata silent_low.txt v(spike) v(vdd)
.endc
.end
