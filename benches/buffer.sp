lna_buffer testbench

* supply after the bond-wire drop
.param vbond = 8.5m
.param vcc_level = {vdd - vbond}
Vsupply vcc 0 {vcc_level}
Vcell vcc vcc_cell 0

* sink reference
* An ideal follower stands in for the bias block's beta helper, so the Nx=1
* diode carries exactly 100 uA while the follower feeds the 40 sink bases.
Iref 0 ref 100u
Xref ref vsink 0 0 npn13G2 Nx=1
Ehelper vsink 0 ref 0 1

* tank stand-in, 30 ohm per side at vcc
Vtank_p tank_p 0 dc {vcc_level} ac 0.5
Vtank_n tank_n 0 dc {vcc_level} ac 0.5 180
Rtank_p tank_p in_p 30
Rtank_n tank_n in_n 30

Xdut in_p in_n out_p out_n vsink vcc_cell 0 lna_buffer

* mixer input per side
Cmixer_p out_p 0 300f
Cmixer_n out_n 0 300f
Ccouple_p out_p mixer_p 100p
Ccouple_n out_n mixer_n 100p
Rmixer_p mixer_p 0 2k
Rmixer_n mixer_n 0 2k

.control
* measure bias
echo "buffer: operating point"
op
let buffer_ma = i(Vcell) * 1e3
let vce_p = v(out_p)
let vce_n = v(out_n)
let sink_vce_min_v = (vce_p + vce_n) / 2 - abs(vce_p - vce_n) / 2
echo "buffer_ma = $&buffer_ma"
echo "sink_vce_min_v = $&sink_vce_min_v"

* measure gain and input capacitance
echo "buffer: ac at 5.2 GHz"
ac lin 1 5.2g 5.2g
let buffer_gain_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
let cin_p = imag((v(tank_p) - v(in_p)) / 30 / v(in_p)) / (2 * pi * frequency) * 1e15
let cin_n = imag((v(tank_n) - v(in_n)) / 30 / v(in_n)) / (2 * pi * frequency) * 1e15
let buffer_cin_ff = real((cin_p + cin_n) / 2 + abs(cin_p - cin_n) / 2)
echo "buffer_gain_db = $&buffer_gain_db"
echo "buffer_cin_ff = $&buffer_cin_ff"
.endc
.end
