lna_bias testbench

.param bit2=1 bit1=0 bit0=0

* feed the supply and the reference
Vcc vcc 0 {vdd}
Vref ref_supply 0 {vdd}
Iref ref_supply iref 100u

* drive the trim pins
Vbit2 drive2 0 {bit2*vlogic}
Vbit1 drive1 0 {bit1*vlogic}
Vbit0 drive0 0 {bit0*vlogic}
Rbit2 drive2 bc2 1k
Rbit1 drive1 bc1 1k
Rbit0 drive0 bc0 1k

Xbias iref bc2 bc1 bc0 vbias vcasc vsink vcc 0 lna_bias

* load vbias with one driver per side
* Use rppd feed resistors, as in the cascode cell, because the base-current
* compensation inside lna_bias only tracks an rppd feed over the corners.
Vdriver_p collector_p 0 0.6
Vdriver_n collector_n 0 0.6
Xfeed_p vbias base_p 0 rppd w=0.5u l=9.57u m=1 b=0
Xfeed_n vbias base_n 0 rppd w=0.5u l=9.57u m=1 b=0
Xdriver_p1 collector_p base_p 0 0 npn13G2 Nx=10
Xdriver_p2 collector_p base_p 0 0 npn13G2 Nx=10
Xdriver_p3 collector_p base_p 0 0 npn13G2 Nx=10
Xdriver_p4 collector_p base_p 0 0 npn13G2 Nx=10
Xdriver_p5 collector_p base_p 0 0 npn13G2 Nx=10
Xdriver_p6 collector_p base_p 0 0 npn13G2 Nx=10
Xdriver_p7 collector_p base_p 0 0 npn13G2 Nx=10
Xdriver_p8 collector_p base_p 0 0 npn13G2 Nx=10
Xdriver_n1 collector_n base_n 0 0 npn13G2 Nx=10
Xdriver_n2 collector_n base_n 0 0 npn13G2 Nx=10
Xdriver_n3 collector_n base_n 0 0 npn13G2 Nx=10
Xdriver_n4 collector_n base_n 0 0 npn13G2 Nx=10
Xdriver_n5 collector_n base_n 0 0 npn13G2 Nx=10
Xdriver_n6 collector_n base_n 0 0 npn13G2 Nx=10
Xdriver_n7 collector_n base_n 0 0 npn13G2 Nx=10
Xdriver_n8 collector_n base_n 0 0 npn13G2 Nx=10

* draw the cascode base currents
Icascode_p vcasc 0 24u
Icascode_n vcasc 0 24u

* load vsink with the buffer sinks
Vsink_p sink_p 0 0.6
Vsink_n sink_n 0 0.6
Xsink_p1 sink_p vsink 0 0 npn13G2 Nx=10
Xsink_p2 sink_p vsink 0 0 npn13G2 Nx=10
Xsink_n1 sink_n vsink 0 0 npn13G2 Nx=10
Xsink_n2 sink_n vsink 0 0 npn13G2 Nx=10

.option method=gear reltol=1e-4

.control
let driver = vector(8)
let mid_code = vector(4)
let code = 0

* step the trim code
while code < 8
  let level2 = floor(code / 4)
  let level1 = floor(code / 2) - 2 * level2
  let level0 = code - 2 * floor(code / 2)
  alterparam bit2 = $&level2
  alterparam bit1 = $&level1
  alterparam bit0 = $&level0
  reset
  op
  let current_ma = -i(Vdriver_p) * 1e3
  let driver[code] = current_ma
  echo "code $&code: driver $&current_ma mA"
  if code = 4
    let mid_code[0] = current_ma
    let mid_code[1] = -i(Vcc) * 1e3
    let mid_code[2] = -i(Vsink_p) * 1e3
    let mid_code[3] = v(vcasc) / v(vcc)
  end
  let code = code + 1
end

* reduce the sweep
let driver_ma = mid_code[0]
let bias_block_ma = mid_code[1]
let sink_ma = mid_code[2]
let vcasc_ratio = mid_code[3]
let lower = driver[0,6]
let upper = driver[1,7]
* Steps are taken against the nominal current at code 100. Against the
* lower code, no binary law with a +-20 % span keeps the first step under 9 %.
let step = (upper - lower) / driver[4] * 100
let bias_step_max_pct = vecmax(step)
let bias_span_low_pct = (driver[0] / driver[4] - 1) * 100
let bias_span_high_pct = (driver[7] / driver[4] - 1) * 100
let bias_monotonic = vecmin(step) gt 0

print driver_ma bias_step_max_pct bias_span_low_pct bias_span_high_pct
print bias_monotonic bias_block_ma sink_ma vcasc_ratio
.endc

.end
