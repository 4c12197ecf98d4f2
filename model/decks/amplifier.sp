* ferro-tune model: the whole amplifier at the model's codes

* The wrapper deck includes the levels above the cells and the bench
* fixture, and gives the codes as amplifier_tank_code and
* amplifier_bias_code.
vsupply supply 0 {supply_v}
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac 0.5 180
rsrc_p src_p rfin_p 50 noisy=0
rsrc_n src_n rfin_n 50 noisy=0


* Gear with a tighter reltol, as in the ac bench, because the operating
* point at ss_hot fails without it on the present drawings.
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* apply the codes
let code_tank = amplifier_tank_code
let code_bias = amplifier_bias_code
let bit2 = floor(code_tank / 4)
let bit1 = floor(code_tank / 2) - 2 * bit2
let bit0 = code_tank - 2 * floor(code_tank / 2)
alterparam tc2 = $&bit2
alterparam tc1 = $&bit1
alterparam tc0 = $&bit0
let bit2 = floor(code_bias / 4)
let bit1 = floor(code_bias / 2) - 2 * bit2
let bit0 = code_bias - 2 * floor(code_bias / 2)
alterparam bc2 = $&bit2
alterparam bc1 = $&bit1
alterparam bc0 = $&bit0
reset

* operating point
op
let supply_a = -i(vsupply)
let vbe_v = v(xlna.xcore.xcascode.base_p) - v(xlna.e_p)
let vbias_v = v(xlna.xcore.vbias)
let vcasc_v = v(xlna.xcore.vcasc)
let vsink_v = v(xlna.xcore.vsink)
wrdata amplifier_op.txt supply_a vbe_v vbias_v vcasc_v vsink_v
echo "model amplifier: supply $&supply_a A"

* gain and reflection, 5 MHz steps
ac lin 301 4.5g 6g
let gain = (v(out_p) - v(out_n)) / 0.5
let gamma = 2 * (v(rfin_p) - v(rfin_n)) - 1
wrdata amplifier_ac.txt gain gamma

* noise figure, source resistors at 290 K, 50 MHz steps
alter @vsrc_n[acmag] = 0
ac lin 21 4.7g 5.7g
let transfer_p = mag(v(out_p) - v(out_n)) / 0.5
set plot_p = $curplot
alter @vsrc_n[acmag] = 0.5
alter @vsrc_p[acmag] = 0
ac lin 21 4.7g 5.7g
let transfer_n = mag(v(out_p) - v(out_n)) / 0.5
set plot_n = $curplot
alter @vsrc_p[acmag] = 0.5
noise v(out_p, out_n) vsrc_p lin 21 4.7g 5.7g
setplot previous
let source_share = 4 * 1.380649e-23 * 290 * 50 * ({$plot_p}.transfer_p^2 + {$plot_n}.transfer_n^2)
let nf_db = 10 * log10(1 + onoise_spectrum^2 / source_share)
wrdata amplifier_nf.txt nf_db
echo "model amplifier: done"
.endc
