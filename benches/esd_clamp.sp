ESD clamp and pad diode bench for lna_esd

.option method=gear reltol=1e-4

* Pads sit at the driver base level.
.param vpad=0.9

* The series inductance gives a 2 ns rise, the fast end of an HBM tester.
* With a zero rise time only the cell capacitance takes the first 100 ps,
* and vcc overshoots to about 7 V before the clamp gate follows.
.param lhbm=1.5u

* powered copy
Xdut rf_p rf_n vcc 0 0 lna_esd
Vsupply vcc 0 dc {vdd} pwl(0 0 10u {vdd})
Vpad_p rf_p 0 dc {vpad} ac 1
Vpad_n rf_n 0 dc {vpad}

* unpowered copy with HBM network
Xhbm hbm_rf_p hbm_rf_n hbm_vcc 0 hbm_vss_rf lna_esd
Chbm hbm_store 0 100p
Rhbm hbm_store hbm_series 1.5k
Lhbm hbm_series hbm_vcc {lhbm}
.ic v(hbm_store)=2000

* unpowered copies zapped into vss_rf, either polarity, vss at 0
Xzap zap_rf_p zap_rf_n zap_vcc 0 zap_vss_rf lna_esd
Czap zap_store 0 100p
Rzap zap_store zap_series 1.5k
Lzap zap_series zap_vss_rf {lhbm}
.ic v(zap_store)=2000
Xzapn zapn_rf_p zapn_rf_n zapn_vcc 0 zapn_vss_rf lna_esd
Czapn zapn_store 0 100p
Rzapn zapn_store zapn_series 1.5k
Lzapn zapn_series zapn_vss_rf {lhbm}
.ic v(zapn_store)=-2000

.control
* measure static supply current
echo "operating point"
op
let clamp_leak_ua = -i(Vsupply)*1e6
print clamp_leak_ua

* measure pad capacitance
echo "pad admittance at 5.2 GHz"
ac lin 1 5.2g 5.2g
let pad_cap_ff = imag(-i(Vpad_p))/(2*pi*5.2e9)*1e15
print pad_cap_ff

* discharge the HBM capacitor
echo "HBM discharge"
tran 0.1n 2u uic
let hbm_peak_v = vecmax(v(hbm_vcc))
let hbm_ground_peak_v = max(vecmax(v(zap_vss_rf)), vecmax(-v(zapn_vss_rf)))
print hbm_peak_v hbm_ground_peak_v

* ramp the supply
* Supply current here includes charging the trigger capacitor (about 1.5 uA).
echo "supply ramp"
tran 10n 20u uic
let ramp_clamp_ma = vecmax(-i(Vsupply))*1e3
print ramp_clamp_ma
.endc
.end
