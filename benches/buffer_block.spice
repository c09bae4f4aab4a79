Injection buffer block bench at 28 GHz
.include spice/passives.spice

xbuf in out ibias vcas en vdd 0 emitter return inj_buffer
xemitter emitter return 0 coil l=70p

vsupply vdd 0 {vdd}
ven en 0 dc {vdd}

* bias stand-ins
* vcas follows Vbe + 0.5 V of the bias cell behind 1 kohm.
iibias vdd ibias dc 200u
rbias_off ibias 0 1e12
vbias_on bias_on 0 dc 1
bvcas vcas_open 0 v = v(bias_on) * (temper < 27 ? 1.30 - 2.24m*(temper - 27) : 1.30 - 1.72m*(temper - 27))
rvcas vcas_open vcas 1k

* source and transformer primary
vsig src 0 dc 0 ac 1
rsig src in 50
vsense out load dc 0
lprimary load vdd 200p
rprimary load vdd 100

.control
set noaskquit
setplot const
let s11 = -1000
let gm = 0
let iq = 0
let swing = 0
let re_a = 0
let re_b = 0
let idd_off = 0

* operating point and emitter resistors as built
op
let const.iq = (@q.xbuf.xq1a.qnpn13g2[ic] + @q.xbuf.xq1b.qnpn13g2[ic]) * 1000
let ie_a = @q.xbuf.xq1a.qnpn13g2[ic] + @q.xbuf.xq1a.qnpn13g2[ib]
let ie_b = @q.xbuf.xq1b.qnpn13g2[ic] + @q.xbuf.xq1b.qnpn13g2[ib]
let const.re_a = (v(xbuf.emit1a) - v(emitter)) / ie_a
let const.re_b = (v(xbuf.emit1b) - v(emitter)) / ie_b
destroy all

foreach freq 27.5e9 28e9 28.5e9
  ac lin 1 $freq $freq
  let s = db(mag(2 * v(in) - 1))
  if s > const.s11
    let const.s11 = s
  end
  if $freq = 28e9
    let const.gm = mag(i(vsense)) / mag(v(in)) * 1000
    * Q1 signal current at -21 dBm available (56.4 mV emf) over its bias
    let ia = mag(v(xbuf.emit1a) - v(emitter)) / const.re_a
    let ib = mag(v(xbuf.emit1b) - v(emitter)) / const.re_b
    let const.swing = 0.0564 * (ia + ib) / (const.iq / 1000)
  end
  destroy all
end

* bias off
alter iibias dc = 0
alter rbias_off = 1k
alter vbias_on dc = 0
alter ven dc = 0
op
let const.idd_off = -i(vsupply) * 1e6
destroy all

echo "s11_db = $&s11"
echo "gm_ms = $&gm"
echo "i_q_ma = $&iq"
echo "swing_share = $&swing"
echo "idd_off_ua = $&idd_off"
.endc

.end
