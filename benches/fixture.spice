* macro in place: tone source, PA-input load, duplexer, antenna, LNA load and controls
.param tone_amp = {sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}
.param pa_amp = {tone_amp*pwr(10, pa_gain_db/20)}

vtone tone_src 0 dc 0 ac {tone_amp*tone_ac}
rtone tone_src tx_in 50
rpa_input tx_out 0 50

vpa pa_src 0 dc 0 ac {pa_amp*pa_ac}
rpa pa_src pa 50
xduplexer pa ant lna_in duplexer
vantenna antenna_src 0 dc 0 ac 0
rantenna antenna_src ant 50
rlna lna_in 0 50 noisy=0

vgain vgain_src 0 {vgain_v}
rgain vgain_src vgain 1k
vphase vphase_src 0 {vphase_v}
rphase vphase_src vphase 1k
ren en_src en 100

xdut tx_in tx_out lna_in vgain vphase en vdd 0 timeslotcanceller
