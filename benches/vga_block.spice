VGA block bench at 28 GHz

xvga in out vgain en ibias vcas vdd 0 vga
ven en 0 dc {vdd}

vsupply vdd 0 {vdd}

* bias stand-ins
* The replica feed has its own supply: its 175 uA belongs to the bias cell, not to idd_on.
* vcas follows Vbe + 0.5 V of the bias cell behind 1 kohm.
vbias_supply bias_vdd 0 {vdd}
iibias bias_vdd ibias dc 175u
rbias_off ibias 0 1e12
vbias_on bias_on 0 dc 1
bvcas vcas_open 0 v = v(bias_on) * (temper < 27 ? 1.30 - 2.24m*(temper - 27) : 1.30 - 1.72m*(temper - 27))
rvcas vcas_open vcas 1k

* gain control
vgain_src vgain_open 0 dc 0
rgain vgain_open vgain 1k

* 50 ohm source and RTPS port stand-in
vsig src 0 dc 0 ac 1
rsig src in 50
lload out vdd 450p
rload out vdd 50

.control
set noaskquit
setplot const
let steps = 49
let vg = vector(steps) * 0.025
let gain = vector(steps)
let s11 = -1000
let iq1 = 0
let swing = 0
let re_a = 0
let re_b = 0
let idd_on = 0
let idd_off = 0
let vgain_off = 0

* operating point and emitter resistors as built
op
let const.iq1 = (@q.xvga.xq1a.qnpn13g2[ic] + @q.xvga.xq1b.qnpn13g2[ic]) * 1000
let ie_a = @q.xvga.xq1a.qnpn13g2[ic] + @q.xvga.xq1a.qnpn13g2[ib]
let ie_b = @q.xvga.xq1b.qnpn13g2[ic] + @q.xvga.xq1b.qnpn13g2[ib]
let ra = (v(xvga.emit1a) - v(xvga.emit_dc)) / ie_a
let rb = (v(xvga.emit1b) - v(xvga.emit_dc)) / ie_b
let const.re_a = ra
let const.re_b = rb
destroy all

* gain over vgain
let k = 0
while k < steps
  alter vgain_src dc = const.vg[k]
  ac lin 1 28e9 28e9
  let const.gain[k] = db(2 * mag(v(out)))
  let s = db(mag(2 * v(in) - 1))
  if s > const.s11
    let const.s11 = s
  end
  if k = 0
    * Q1 signal current at -18 dBm available (79.6 mV emf) over its bias
    let ia = mag(v(xvga.emit1a) - v(xvga.emit_dc)) / const.re_a
    let ib = mag(v(xvga.emit1b) - v(xvga.emit_dc)) / const.re_b
    let const.swing = 0.0796 * (ia + ib) / (const.iq1 / 1000)
  end
  destroy all
  let k = k + 1
end

let gain_max = vecmax(const.gain)
let gain_min = vecmin(const.gain)
let range = gain_max - gain_min

let monotonic = 1
let k = 1
while k < steps
  if const.gain[k] >= const.gain[k - 1]
    let monotonic = 0
  end
  let k = k + 1
end

* share of 0.6 against vgain = 0
let target = const.gain[0] + 20 * log10(0.6)
let share06 = -1
let k = 1
while k < steps
  if share06 < 0
    if const.gain[k] <= target
      let share06 = const.vg[k - 1] + 0.025 * (const.gain[k - 1] - target) / (const.gain[k - 1] - const.gain[k])
    end
  end
  let k = k + 1
end

* cell supply current
foreach vgain_value 0 0.6 1.2
  alter vgain_src dc = $vgain_value
  op
  let idd = -i(vsupply) * 1000
  if idd > const.idd_on
    let const.idd_on = idd
  end
  destroy all
end

* bias off
alter iibias dc = 0
alter rbias_off = 1k
alter vbias_on dc = 0
alter ven dc = 0
foreach vgain_value 0 0.6 1.2
  alter vgain_src dc = $vgain_value
  op
  let idd = -i(vsupply) * 1e6
  let ipin = abs(i(vgain_src)) * 1e9
  if ipin > const.vgain_off
    let const.vgain_off = ipin
  end
  if idd > const.idd_off
    let const.idd_off = idd
  end
  destroy all
end

echo "gain_max_db = $&gain_max"
echo "range_db = $&range"
echo "monotonic = $&monotonic"
echo "vgain_share06_v = $&share06"
echo "i_q1_ma = $&iq1"
echo "s11_db = $&s11"
echo "swing_share = $&swing"
echo "idd_off_ua = $&idd_off"
echo "vgain_off_na = $&vgain_off"
echo "idd_on_ma = $&idd_on"
.endc

.end
