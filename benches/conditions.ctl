* codes, supply and temperature of the measurement, read off the circuit
op
let vdd_v = v(supply)
let temp_c = 27 + (v(thermometer) - 1) / 0.01
let tank_code = 4 * (v(tc2) gt 0.5) + 2 * (v(tc1) gt 0.5) + (v(tc0) gt 0.5)
let bias_code = 4 * (v(bc2) gt 0.5) + 2 * (v(bc1) gt 0.5) + (v(bc0) gt 0.5)
print tank_code bias_code vdd_v temp_c
