* supply current settling after the ramp
* Takes supply_current over time and the ramp's end in ramp_end, and leaves
* supply_ma, the final current, and settle_us, the time from the ramp's end to
* the last instant outside 2 % of the final current (0 if it settled earlier).
let final_current = supply_current[length(supply_current) - 1]
let outside = abs(supply_current - final_current) gt 0.02 * abs(final_current)
let settle_us = max(vecmax(outside * time) - $ramp_end, 0) * 1e6
let supply_ma = final_current * 1e3
