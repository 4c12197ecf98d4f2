* ferro-tune model: buffer cell, two ports a side

* vsink, the tank level and vcc at each bias code come from the bias deck. The output is reached
* through a large capacitor, so the follower keeps its own DC level.
vsupply vcc 0 {vdd}
vsink vsink 0 0.8
xbuffer in_p in_n out_p out_n vsink vcc 0 lna_buffer
vin_p in_p 0 dc {vdd} ac 0
vin_n in_n 0 dc {vdd} ac 0 180
cout_p out_p out_drive_p 10n
cout_n out_n out_drive_n 10n
vout_p out_drive_p 0 dc 0 ac 0
vout_n out_drive_n 0 dc 0 ac 0 180

.control
set wr_singlescale
set wr_vecnames
foreach pass 0 1
  .include passes.ctl
  foreach code 0 1 2 3 4 5 6 7
    let code_vsink = bias_{$condition}_{$code}_vsink
    let code_vbuffer = bias_{$condition}_{$code}_vbuffer
    let code_vcc = bias_{$condition}_{$code}_vcc
    alter @vsink[dc] = $&code_vsink
    alter @vin_p[dc] = $&code_vbuffer
    alter @vin_n[dc] = $&code_vbuffer
    alter @vsupply[dc] = $&code_vcc
    op
    let follower_a = -i(vsupply) / 2
    wrdata follower_{$condition}_{$code}.txt follower_a
    foreach port in out
      alter @v{$port}_p[acmag] = 1
      alter @v{$port}_n[acmag] = 1
      ac lin 31 4.5g 6g
      let v_in = v(in_p)
      let v_out = v(out_p)
      let i_in = -i(vin_p)
      let i_out = -i(vout_p)
      wrdata buffer_{$condition}_{$code}_{$port}.txt v_in v_out i_in i_out
      alter @v{$port}_p[acmag] = 0
      alter @v{$port}_n[acmag] = 0
    end
  end
  echo "model blocks: buffer at $condition"
end
.endc
