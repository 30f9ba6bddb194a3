bhips_divider bench

* for a run by hand; signoff sets the corner's vdd after it
.param vdd=3.3

Xdut vdd 0 vref bhips_divider
Vsup vdd 0 DC {vdd} PWL(0 0 1u {vdd})

* the keeper buffer's and the later V_CF sensor's inputs on VREF, with their wiring
Cload vref 0 1p

.control
* ratio and current at the full supply
op
let ratio_error_pct = 100 * (v(vref) / v(vdd) - 0.5) / 0.5
let idd_ua = -i(vsup) * 1e6
print ratio_error_pct
print idd_ua

* last time VREF is more than 1 % of VDD/2 away, from the end of the ramp
tran 10n 10u
let half = v(vdd)[length(v(vdd)) - 1] / 2
let error = abs(v(vref) - half) / half
meas tran settled when error=0.01 cross=last
let settle_us = (settled - 1e-6) * 1e6
if error[length(error) - 1] > 0.01
  echo settle_us = unsettled
else
  print settle_us
end
.endc
.end
