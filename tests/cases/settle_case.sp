settle case: a supply current with a known last excursion
* The current ramps to 10 mA over 10 us, overshoots and settles.
vcurrent current 0 pwl(0 0 10u 10m WAVEFORM 30u 10m)
rload current 0 1k

.control
tran 10n 30u 0 10n
let supply_current = v(current)
set ramp_end = 10e-6
.include SETTLE_CTL
print settle_us supply_ma
.endc
.end
