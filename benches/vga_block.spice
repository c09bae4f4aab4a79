VGA block bench at 28 GHz
.include spice/passives.spice

xvga in out vgain en ibias vcas vdd 0 emitter return vga
xemitter emitter return 0 coil l=40p

vsupply vdd 0 {vdd}

* bias stand-ins
* The replica feed has its own supply: its 175 uA belongs to the bias cell, not to idd_on.
* vcas follows Vbe + 0.5 V of the bias cell behind 1 kohm, and en follows bias_on.
* The waveforms hold their on level until the wake transient steps them. ngspice solves
* a failed operating point as a transient from the time-zero values, so a step here would
* put a powered-down solution into the gain sweep.
vbias_supply bias_vdd 0 {vdd}
iibias bias_vdd ibias dc 175u pwl(0 175u 1 175u)
rbias_off ibias 0 1e12
vbias_on bias_on 0 dc 1 pwl(0 1 1 1)
ben en 0 v = v(bias_on) * v(vdd)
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

* straight to gmin stepping: the plain Newton start fails on every point of this cell
.options method=gear reltol=1e-4 noopiter

.control
set noaskquit
set num_threads=1
setplot const
let steps = 49
let vg = vector(steps) * 0.025
let gain = vector(steps)
let s11 = -1000
let iq1 = 0
let iq1_min = 1000
let swing = 0
let re_a = 0
let re_b = 0
let idd_on = 0
let idd_off = 0
let vgain_off = 0
let wake = -1
let settle = -1

* operating point and emitter resistors as built
op
let const.iq1 = (@q.xvga.xq1a.qnpn13g2[ic] + @q.xvga.xq1b.qnpn13g2[ic]) * 1000
let ie_a = @q.xvga.xq1a.qnpn13g2[ic] + @q.xvga.xq1a.qnpn13g2[ib]
let ie_b = @q.xvga.xq1b.qnpn13g2[ic] + @q.xvga.xq1b.qnpn13g2[ib]
let ra = (v(xvga.emit1a) - v(emitter)) / ie_a
let rb = (v(xvga.emit1b) - v(emitter)) / ie_b
let const.re_a = ra
let const.re_b = rb
destroy all

* gain over vgain
let k = 0
while k < steps
  alter vgain_src dc = const.vg[k]
  ac lin 1 28e9 28e9
  let const.gain[k] = db(2 * mag(v(out)))
  let iq1_now = (@q.xvga.xq1a.qnpn13g2[ic] + @q.xvga.xq1b.qnpn13g2[ic]) * 1000
  if iq1_now < const.iq1_min
    let const.iq1_min = iq1_now
  end
  let s = db(mag(2 * v(in) - 1))
  if s > const.s11
    let const.s11 = s
  end
  if k = 0
    * Q1 signal current at -18 dBm available (79.6 mV emf) over its bias
    let ia = mag(v(xvga.emit1a) - v(emitter)) / const.re_a
    let ib = mag(v(xvga.emit1b) - v(emitter)) / const.re_b
    let const.swing = 0.0796 * (ia + ib) / (const.iq1 / 1000)
  end
  destroy all
  let k = k + 1
end

let gain_max = vecmax(const.gain)
let gain_min = vecmin(const.gain)
let range = gain_max - gain_min
let gain_v0 = const.gain[0]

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

* enable edge at 5 ns with the bias stand-ins stepping, vgain 0.6 V
* The output current comes within 10 % and then within 1 % of its final value.
alter vgain_src dc = 0.6
alter @iibias[pwl] = [ 0 0 5n 0 5.1n 175u ]
alter @vbias_on[pwl] = [ 0 0 5n 0 5.1n 1 ]
tran 0.02n 60n
let iout = -i(lload)
let ifinal = iout[length(iout) - 1]
let err = abs(iout / ifinal - 1)
meas tran t_wake when err=0.1 cross=last
meas tran t_settle when err=0.01 cross=last
let const.wake = (t_wake - 5e-9) * 1e9
let const.settle = (t_settle - 5e-9) * 1e9
destroy all

* powered down: en low with bias_on, bias cell pulls ibias and vcas to ground
alter iibias dc = 0
alter rbias_off = 1k
alter vbias_on dc = 0
foreach vgain_value 0 0.6 1.2
  alter vgain_src dc = $vgain_value
  op
  let idd = -i(vsupply) * 1e6
  if idd > const.idd_off
    let const.idd_off = idd
  end
  let ig = abs(i(vgain_src)) * 1e9
  if ig > const.vgain_off
    let const.vgain_off = ig
  end
  destroy all
end

echo "gain_max_db = $&gain_max"
echo "gain_v0_db = $&gain_v0"
echo "range_db = $&range"
echo "monotonic = $&monotonic"
echo "vgain_share06_v = $&share06"
echo "i_q1_ma = $&iq1"
echo "i_q1_min_ma = $&iq1_min"
echo "s11_db = $&s11"
echo "swing_share = $&swing"
echo "idd_off_ua = $&idd_off"
echo "vgain_off_na = $&const.vgain_off"
echo "wake_ns = $&const.wake"
echo "settle_ns = $&const.settle"
echo "idd_on_ma = $&idd_on"
.endc

.end
