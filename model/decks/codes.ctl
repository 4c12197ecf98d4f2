* bits of $code on the three sources named by $code_pins
let code_bit2 = floor($code / 4) * corner_vlogic
let code_bit1 = (floor($code / 2) - 2 * floor($code / 4)) * corner_vlogic
let code_bit0 = ($code - 2 * floor($code / 2)) * corner_vlogic
alter @v{$code_pins}2[dc] = $&code_bit2
alter @v{$code_pins}1[dc] = $&code_bit1
alter @v{$code_pins}0[dc] = $&code_bit0
