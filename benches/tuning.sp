Watnel tuning curve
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

* high range: 50 mV below the intercept, then five inputs to full scale
foreach offset -50 60 120 180 240 300
  alterparam vin_offset = $offset/1000
  reset
  tran 1u 24m 0 20u
  set file = "tuning_high_{$offset}.txt"
  wrdata $file v(spike) v(vdd)
end

* low range, same inputs
alterparam range = 0
foreach offset -50 60 120 180 240 300
  alterparam vin_offset = $offset/1000
  reset
  tran 1u 200m 0 50u
  set file = "tuning_low_{$offset}.txt"
  wrdata $file v(spike) v(vdd)
end
.endc
.end
