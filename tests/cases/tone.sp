tone measurement case: a sine of known amplitude against a known small-signal gain
* out carries amplitude {level} at 5.2 GHz with phase {phase} degrees. The
* source's share is 1 mV, so level 10m is 20 dB.
.param level=10m phase=0
vout out 0 sin(0 {level} 5.2g 0 0 {phase})
rout out 0 1k

.control
tran 2p 8n 3n 2p
linearize
let tone_out = v(out)
set tone_source = 1e-3
set small_signal_db = SMALL_SIGNAL_DB
.include TONE_CTL
.include COMPRESSION_CTL
print tone_gain_db compression_db
.endc
.end
