* production trim search, run at the corner's own supply and temperature
* Codes change only through alterparam and reset, which keep the run's
* mismatch sample and the corner's .temp.

* tank code nearest 5.2 GHz at bias code 100
alterparam bc2 = 1
alterparam bc1 = 0
alterparam bc0 = 0
set trim_tank = 4
set trim_error = 1e12
set trim_untrimmed = 1e12
foreach code 0 1 2 3 4 5 6 7
  let trim_bit2 = floor($code / 4)
  let trim_bit1 = floor($code / 2) - 2 * trim_bit2
  let trim_bit0 = $code - 2 * floor($code / 2)
  alterparam tc2 = $&trim_bit2
  alterparam tc1 = $&trim_bit1
  alterparam tc0 = $&trim_bit0
  reset
  ac lin 201 4.7g 5.7g
  let trim_gain = mag(v(out_p) - v(out_n))
  let trim_mask = trim_gain ge vecmax(trim_gain)
  let trim_peak = vecmax(real(frequency) * trim_mask)
  let trim_distance = abs(trim_peak - 5.2e9)
  echo "trim: tank code $code peaks at $&trim_peak Hz"
  if $code = 4
    set trim_untrimmed = "$&trim_distance"
  end
  if trim_distance < $trim_error
    set trim_error = "$&trim_distance"
    set trim_tank = $code
  end
end

* apply the kept tank code
let trim_bit2 = floor($trim_tank / 4)
let trim_bit1 = floor($trim_tank / 2) - 2 * trim_bit2
let trim_bit0 = $trim_tank - 2 * floor($trim_tank / 2)
alterparam tc2 = $&trim_bit2
alterparam tc1 = $&trim_bit1
alterparam tc0 = $&trim_bit0

* least bias code with 13 dB and a 0.5 dB guard at 5.2 GHz
set trim_bias = 7
foreach code 0 1 2 3 4 5 6 7
  let trim_bit2 = floor($code / 4)
  let trim_bit1 = floor($code / 2) - 2 * trim_bit2
  let trim_bit0 = $code - 2 * floor($code / 2)
  alterparam bc2 = $&trim_bit2
  alterparam bc1 = $&trim_bit1
  alterparam bc0 = $&trim_bit0
  reset
  ac lin 1 5.2e9 5.2e9
  let trim_gain_db = db(mag(v(out_p) - v(out_n)) / 0.5)
  echo "trim: bias code $code gives $&trim_gain_db dB"
  if trim_gain_db >= 13.5
    set trim_bias = $code
    break
  end
end

* apply the kept codes
let trim_bit2 = floor($trim_bias / 4)
let trim_bit1 = floor($trim_bias / 2) - 2 * trim_bit2
let trim_bit0 = $trim_bias - 2 * floor($trim_bias / 2)
alterparam bc2 = $&trim_bit2
alterparam bc1 = $&trim_bit1
alterparam bc0 = $&trim_bit0
reset
echo "trim: kept tank code $trim_tank and bias code $trim_bias"
