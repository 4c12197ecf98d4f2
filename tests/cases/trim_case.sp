trim search case: a tuned transconductor whose peak and gain follow the codes
* Each tank code adds STEP of C0 to a parallel RLC; each bias code adds 10 %
* to the transconductance. The search must keep the code nearest 5.2 GHz and
* the least bias code with 15 dB.
.param tc2=1 tc1=0 tc0=0 bc2=1 bc1=0 bc0=0 vdd=1.5 vlogic=1.2 supply_v={vdd}
.param tank={4*tc2+2*tc1+tc0} bias={4*bc2+2*bc1+bc0}

vsupply supply 0 {supply_v}
ithermometer 0 thermometer 1m
rthermometer thermometer 0 1k tc1=0.01

vtc2 tc2 0 {vlogic*tc2}
vtc1 tc1 0 {vlogic*tc1}
vtc0 tc0 0 {vlogic*tc0}
vbc2 bc2 0 {vlogic*bc2}
vbc1 bc1 0 {vlogic*bc1}
vbc0 bc0 0 {vlogic*bc0}

vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac 0.5 180
gdrive 0 out_p src_p src_n {GM*(1+0.1*bias)}
rtank out_p 0 RTANK
ltank out_p 0 LTANK
ctank out_p 0 {C0*(1+STEP*tank)}
rother out_n 0 1k

.control
.include TRIM_CTL
.include CONDITIONS_CTL
.endc
.end
