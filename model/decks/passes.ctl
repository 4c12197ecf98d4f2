* conditions of one pass
* pass 0 is the tester's 27 C and 1.5 V, pass 1 the corner's own supply and
* temperature, which the wrapper deck gives as corner_vdd and corner_temp.
if $pass = 0
  set condition = tester
  let pass_supply = 1.5
  let pass_temp = 27
else
  set condition = corner
  let pass_supply = corner_vdd
  let pass_temp = corner_temp
end
option temp=$&pass_temp
