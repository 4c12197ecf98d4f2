lna_cascode testbench

* supply
Vcc vcc 0 {vdd}

* bias the drivers from a 1:20 replica diode, as the bias block does
* Rb is the bias block's base-current compensation, 20 times a feed resistor
* plus 8 kohm, so the drivers keep the replica's current as beta moves.
Ibias vcc vbias 300u
Xreplica vbias replica_base 0 0 npn13G2 Nx=4
Xcompensate vbias replica_base 0 rppd w=0.5u l=20.6u m=1 b=9
Cbias vbias 0 10p

* set the cascode bases at 0.967 of vdd, decoupled
Rtop vcc vcasc 100
Rbottom vcasc 0 2930
Ccasc vcasc 0 10p

* drive the inputs differentially from 50 ohm
* The cell's own DC-block capacitors are the AC coupling.
Vin_p source_p 0 dc 0 ac 0.5
Vin_n source_n 0 dc 0 ac -0.5
Rsource_p source_p bin_p 50
Rsource_n source_n bin_n 50

* load each tank port with 30 ohm to vdd, through a current probe
Rload_p vcc load_p 30
Rload_n vcc load_n 30
Vprobe_p load_p tank_p 0
Vprobe_n load_n tank_n 0

* ground the emitters directly
Xdut bin_p bin_n 0 0 tank_p tank_n vbias vcasc 0 lna_cascode

.option method=gear reltol=1e-4

.control
* measure the bias
echo "cascode_gm: operating point"
op
let tank_p_ma = i(Vprobe_p) * 1e3
let tank_n_ma = i(Vprobe_n) * 1e3
let cascode_ma = (tank_p_ma + tank_n_ma) / 2
let driver_vce_v = v(xdut.mid_p)
let cascode_vce_v = v(tank_p) - v(xdut.mid_p)
echo "cascode_ma = $&cascode_ma"
echo "driver_vce_v = $&driver_vce_v"
echo "cascode_vce_v = $&cascode_vce_v"

* measure the transconductance at 5.2 GHz
echo "cascode_gm: ac at 5.2 GHz"
ac lin 1 5.2g 5.2g
let drive = v(xdut.base_p) - v(xdut.base_n)
let current = i(Vprobe_p) - i(Vprobe_n)
let cascode_gm_ms = abs(current / drive) * 1e3
echo "cascode_gm_ms = $&cascode_gm_ms"
.endc

.end
