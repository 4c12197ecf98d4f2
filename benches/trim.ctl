* production trim search
* A part is trimmed once, at the tester's 27 C and 1.5 V, so the search runs
* there and the bench then measures at its corner's supply and temperature
* with the kept codes. Codes change only through alterparam and reset, which
* keep the run's mismatch sample. reset also returns the corner's .temp, so
* option temp follows every reset of the search.
op
let trim_corner_supply = v(supply)
set trim_corner_supply = "$&trim_corner_supply"
alterparam supply_v = 1.5

* tank code nearest 5.2 GHz at bias code 100
alterparam bc2 = 1
alterparam bc1 = 0
alterparam bc0 = 0
set trim_tank = 4
set trim_error = 1e12
foreach code 0 1 2 3 4 5 6 7
  let trim_bit2 = floor($code / 4)
  let trim_bit1 = floor($code / 2) - 2 * trim_bit2
  let trim_bit0 = $code - 2 * floor($code / 2)
  alterparam tc2 = $&trim_bit2
  alterparam tc1 = $&trim_bit1
  alterparam tc0 = $&trim_bit0
  reset
  option temp=27
  ac lin 201 4.7g 5.7g
  let trim_gain = mag(v(out_p) - v(out_n))
  let trim_mask = trim_gain ge vecmax(trim_gain)
  let trim_peak = vecmax(real(frequency) * trim_mask)
  let trim_distance = abs(trim_peak - 5.2e9)
  echo "trim: tank code $code peaks at $&trim_peak Hz"
  if trim_distance < $trim_error
    set trim_error = "$&trim_distance"
    set trim_tank = $code
  end
end

* Flag a part whose kept code is an end code with its peak more than
* 60 MHz from 5.2 GHz: the bank cannot trim it, and the tester must reject it.
let trim_end_code = ($trim_tank eq 0) or ($trim_tank eq 7)
let trim_flag = trim_end_code and ($trim_error gt 60e6)
set trim_flag = "$&trim_flag"
if trim_flag
  echo "trim: out of range, tank code $trim_tank peaks $trim_error Hz from 5.2 GHz"
end

* apply the kept tank code
let trim_bit2 = floor($trim_tank / 4)
let trim_bit1 = floor($trim_tank / 2) - 2 * trim_bit2
let trim_bit0 = $trim_tank - 2 * floor($trim_tank / 2)
alterparam tc2 = $&trim_bit2
alterparam tc1 = $&trim_bit1
alterparam tc0 = $&trim_bit0

* Least bias code with 13 dB and a guard of 2 dB at 5.2 GHz: 0.5 dB for the
* tester and 1.5 dB for the loss of gm from 27 C to 85 C at fixed current.
set trim_bias = 7
foreach code 0 1 2 3 4 5 6 7
  let trim_bit2 = floor($code / 4)
  let trim_bit1 = floor($code / 2) - 2 * trim_bit2
  let trim_bit0 = $code - 2 * floor($code / 2)
  alterparam bc2 = $&trim_bit2
  alterparam bc1 = $&trim_bit1
  alterparam bc0 = $&trim_bit0
  reset
  option temp=27
  ac lin 1 5.2e9 5.2e9
  let trim_gain_db = db(mag(v(out_p) - v(out_n)) / 0.5)
  echo "trim: bias code $code gives $&trim_gain_db dB"
  if trim_gain_db >= 15
    set trim_bias = $code
    break
  end
end

* conditions of the search
op
let trim_vdd_v = v(supply)
let trim_temp_c = 27 + (v(thermometer) - 1) / 0.01
let trim_out_of_range = $trim_flag
print trim_vdd_v trim_temp_c trim_out_of_range

* apply the kept codes at the corner's supply and temperature
alterparam supply_v = $trim_corner_supply
let trim_bit2 = floor($trim_bias / 4)
let trim_bit1 = floor($trim_bias / 2) - 2 * trim_bit2
let trim_bit0 = $trim_bias - 2 * floor($trim_bias / 2)
alterparam bc2 = $&trim_bit2
alterparam bc1 = $&trim_bit1
alterparam bc0 = $&trim_bit0
reset
if $trim_error < 1e11
  echo "trim: kept tank code $trim_tank and bias code $trim_bias"
else
  echo "Error: the trim search measured no gain peak"
end
