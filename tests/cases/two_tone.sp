two-tone measurement case: tones and products of known amplitude
* out carries two tones of amplitude {fund} at 5.195 and 5.205 GHz and
* products of {low} at 5.185 GHz and {high} at 5.215 GHz, with phases.
* The source of each tone is {source} a side.
.param fund=100m low=1m high=1m source=10m
.csparam two_tone_source={source}
vf1 a 0 sin(0 {fund} 5.195g 0 0 10)
vf2 b a sin(0 {fund} 5.205g 0 0 40)
vlow c b sin(0 {low} 5.185g 0 0 70)
vhigh out c sin(0 {high} 5.215g 0 0 130)
rout out 0 1k

.control
tran 2p 240n 40n 2p
linearize
let two_tone_out = v(out)
.include TWO_TONE_CTL
print two_tone_tone_dbm im3_low_dbc im3_high_dbc iip3_low_dbm iip3_high_dbm iip3_two_tone_dbm
.endc
.end
