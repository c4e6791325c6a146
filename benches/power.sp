Watnel power at full scale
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
save v(spike) v(vdd) i(vsupply)

* twelve spikes in the high range
tran 1u 34m 0 10u
wrdata power.txt v(spike) v(vdd) i(vsupply)
.endc
.end
