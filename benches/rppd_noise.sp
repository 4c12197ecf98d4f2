rppd thermal noise against an ideal resistor

* kit rppd and its ideal copy, each alone
XR1 node_rppd 0 0 rppd w=1u l=10u m=1 b=0
Itest_rppd 0 node_rppd dc 1u ac 1
Rideal node_ideal 0 1k
Itest_ideal 0 node_ideal dc 0 ac 1

.control
* measure the rppd value
echo "operating point"
op
let rppd_ohm = v(node_rppd)/1u
print rppd_ohm

* match the ideal resistor
alter Rideal = $&rppd_ohm

* compare output noise at 1 MHz
echo "noise at 1 MHz"
noise v(node_rppd) Itest_rppd lin 1 1e6 1e6
noise v(node_ideal) Itest_ideal lin 1 1e6 1e6
let rppd_noise_ratio = noise1.onoise_spectrum/noise2.onoise_spectrum
print rppd_noise_ratio

* compare output noise at 5.2 GHz
echo "noise at 5.2 GHz"
noise v(node_rppd) Itest_rppd lin 1 5.2e9 5.2e9
noise v(node_ideal) Itest_ideal lin 1 5.2e9 5.2e9
let rppd_noise_ratio = noise3.onoise_spectrum/noise4.onoise_spectrum
print rppd_noise_ratio
.endc
.end
