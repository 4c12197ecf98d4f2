* ferro-tune model: cascode cell, four ports a side

* The bias cell's outputs and the tank level at each code come from the bias
* deck, against the emitter, as bias_CONDITION_CODE_NAME vectors. Ideal
* sources apply them here, so the cell draws its own current at that code.
vbias vbias 0 0.9
vcasc vcasc 0 1.4

* Ports: the DC block's input, the driver base, the emitter and the tank
* node. The base is reached through a large capacitor, so the feed
* resistors keep its DC level.
xcascode bin_p bin_n e_p e_n tank_p tank_n vbias vcasc 0 lna_cascode
vbin_p bin_p 0 dc 0 ac 0
vbin_n bin_n 0 dc 0 ac 0 180
cbase_p xcascode.base_p base_drive_p 10n
cbase_n xcascode.base_n base_drive_n 10n
vbase_p base_drive_p 0 dc 0 ac 0
vbase_n base_drive_n 0 dc 0 ac 0 180
ve_p e_p 0 dc 0 ac 0
ve_n e_n 0 dc 0 ac 0 180
vtank_p tank_p 0 dc {vdd} ac 0
vtank_n tank_n 0 dc {vdd} ac 0 180

* copy with the driver bases forced, for the collector current against
* base-emitter voltage
xforce bin_force_p bin_force_n e_force_p e_force_n tank_force_p tank_force_n
+ vbias vcasc 0 lna_cascode
vforce_p xforce.base_p 0 0.9
vforce_n xforce.base_n 0 0.9
ve_force_p e_force_p 0 0
ve_force_n e_force_n 0 0
vtank_force_p tank_force_p 0 {vdd}
vtank_force_n tank_force_n 0 {vdd}
rbin_force_p bin_force_p 0 1meg
rbin_force_n bin_force_n 0 1meg

.control
set wr_singlescale
set wr_vecnames
foreach pass 0 1
  .include passes.ctl

  foreach code 0 1 2 3 4 5 6 7
    let code_vbias = bias_{$condition}_{$code}_vbias
    let code_vcasc = bias_{$condition}_{$code}_vcasc
    let code_vtank = bias_{$condition}_{$code}_vtank
    alter @vbias[dc] = $&code_vbias
    alter @vcasc[dc] = $&code_vcasc
    alter @vtank_p[dc] = $&code_vtank
    alter @vtank_n[dc] = $&code_vtank
    alter @vtank_force_p[dc] = $&code_vtank
    alter @vtank_force_n[dc] = $&code_vtank

    * driver currents at the operating point
    op
    let collector_a = -i(vtank_p)
    let emitter_a = i(ve_p)
    let vbe_v = v(xcascode.base_p) - v(e_p)
    wrdata driver_{$condition}_{$code}.txt collector_a emitter_a vbe_v

    * collector current against forced base-emitter voltage, 0.5 mV steps
    let code_vbe = vbe_v
    let force_low = code_vbe - 0.005
    let force_high = code_vbe + 0.005
    dc vforce_p $&force_low $&force_high 0.5m
    let force_collector_a = -i(vtank_force_p)
    wrdata force_{$condition}_{$code}.txt force_collector_a

    * one excitation a port, both sides in antiphase
    foreach port bin base e tank
      alter @v{$port}_p[acmag] = 1
      alter @v{$port}_n[acmag] = 1
      ac lin 31 4.5g 6g
      let v_bin = v(bin_p)
      let v_base = v(xcascode.base_p)
      let v_e = v(e_p)
      let v_tank = v(tank_p)
      let i_bin = -i(vbin_p)
      let i_base = -i(vbase_p)
      let i_e = -i(ve_p)
      let i_tank = -i(vtank_p)
      wrdata cascode_{$condition}_{$code}_{$port}.txt v_bin v_base v_e v_tank i_bin i_base i_e i_tank
      alter @v{$port}_p[acmag] = 0
      alter @v{$port}_n[acmag] = 0
    end
    echo "model blocks: cascode at $condition, bias code $code"
  end
end
.endc
