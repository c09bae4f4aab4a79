* vga block bench at 28 GHz

xvga in out vgain ibias vcas vdd 0 vga

vsupply vdd 0 {vdd}

* bias stand-ins
* vcas follows Vbe + 0.5 V of the bias cell behind 1 kohm.
iibias vdd ibias dc 175u
rbias_off ibias 0 1e12
vbias_on bias_on 0 dc 1
bvcas vcas_open 0 v = v(bias_on) * (temper < 27 ? 1.30 - 2.24m*(temper - 27) : 1.30 - 1.72m*(temper - 27))
rvcas vcas_open vcas 1k

* gain control
vgain_src vgain_open 0 dc 0
rgain vgain_open vgain 1k

* source and load
vsig src 0 dc 0 ac 1
rsig src in 50
lload out vdd 150p
rload out vdd 50

.control
set noaskquit
setplot const
let steps = 49
let vg = vector(steps) * 0.025
let gain = vector(steps)
let s11 = 0
let iq1 = 0
let k = 0
while k < steps
  alter vgain_src dc = const.vg[k]
  ac lin 1 28e9 28e9
  let const.gain[k] = db(2 * mag(v(out)))
  if k = 24
    let const.s11 = db(mag(2 * v(in) - 1))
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

alter vgain_src dc = 0
op
let const.iq1 = (@q.xvga.xq1a.qnpn13g2[ic] + @q.xvga.xq1b.qnpn13g2[ic]) * 1000
destroy all

* bias off
alter iibias dc = 0
alter rbias_off = 1k
alter vbias_on dc = 0
let idd_off = 0
foreach vgain_value 0 0.6 1.2
  alter vgain_src dc = $vgain_value
  op
  let idd = -i(vsupply) * 1e6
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
echo "idd_off_ua = $&idd_off"
.endc

.end
