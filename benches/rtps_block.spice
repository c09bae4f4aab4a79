rtps_block: RTPS phase and loss over vtune 0 to 1.2 V at 28 GHz, 50 ohm ports
.include spice/passives.spice
.include spice/rtps.spice

* Ports and control
vin source 0 dc 0 ac 2
rin source in 50
rout out 0 50
vtune drive 0 dc 0
rtune drive vtune 1k
ven en 0 dc {vdd}

xrtps in out vtune en 0 rtps

* one load bank alone for its Q, on its own copy of the control
vbank bank_a 0 dc 0 ac 1
vtune_bank drive_bank 0 dc 0
rtune_bank drive_bank vtune_bank 1k
xbank bank_a bank_b vtune_bank en 0 rtps_loads
rbank_b bank_b 0 1e6

.control
setplot const
let npoints = 121
let vstep = 0.01
let vt = vstep*vector(121)
let phase = vector(121)
let loss = vector(121)
let match = vector(121)
let bank_q = vector(121)

* Sweep vtune in 10 mV steps
let k = 0
while const.k < const.npoints
  let vnow = const.vt[const.k]
  alter vtune dc = $&vnow
  alter vtune_bank dc = $&vnow
  ac lin 1 28e9 28e9
  let const.phase[const.k] = 180/pi*ph(v(out))
  let const.loss[const.k] = -db(v(out))
  let const.match[const.k] = db(v(in) - 1)
  let ybank = -i(vbank)
  let const.bank_q[const.k] = abs(imag(ybank))/real(ybank)
  destroy
  let const.k = const.k + 1
end
setplot const

* Unwrap phase
* The 10 mV steps keep each phase step near 5 degrees, far below 180, so the nearest
* branch is the right one; phase_step_max_deg shows the margin.
let k = 1
let step_max = 0
while k < npoints
  while phase[k] - phase[k-1] > 180
    let phase[k] = phase[k] - 360
  end
  while phase[k] - phase[k-1] < -180
    let phase[k] = phase[k] + 360
  end
  if abs(phase[k] - phase[k-1]) > step_max
    let step_max = abs(phase[k] - phase[k-1])
  end
  let k = k + 1
end

let phase_range = maximum(phase) - minimum(phase)
* End points on the same branch as the range
let phase_start = phase[0]
let phase_end = phase[npoints-1]
let loss_max = maximum(loss)
let loss_var = maximum(loss) - minimum(loss)
let s11_mid = match[60]
let s11_worst = maximum(match)

* vtune where the phase crosses the middle of its range
let phase_mid = (maximum(phase) + minimum(phase))/2
let vmid = -1
let k = 1
while k < npoints
  if vmid < 0
    if (phase[k] - phase_mid)*(phase[k-1] - phase_mid) <= 0
      let vmid = vt[k-1] + vstep*(phase_mid - phase[k-1])/(phase[k] - phase[k-1])
    end
  end
  let k = k + 1
end

* Largest slope and the 10 to 90 percent tuning span
let slope_max = step_max/(1000*vstep)
let phase_10 = minimum(phase) + 0.1*phase_range
let phase_90 = minimum(phase) + 0.9*phase_range
let v10 = -1
let v90 = -1
let k = 1
while k < npoints
  if v10 < 0
    if (phase[k] - phase_10)*(phase[k-1] - phase_10) <= 0
      let v10 = vt[k-1] + vstep*(phase_10 - phase[k-1])/(phase[k] - phase[k-1])
    end
  end
  if v90 < 0
    if (phase[k] - phase_90)*(phase[k-1] - phase_90) <= 0
      let v90 = vt[k-1] + vstep*(phase_90 - phase[k-1])/(phase[k] - phase[k-1])
    end
  end
  let k = k + 1
end
let span = abs(v90 - v10)

echo "phase_range_deg = $&phase_range"
echo "phase_at_0_deg = $&phase_start"
echo "phase_at_max_deg = $&phase_end"
echo "phase_step_max_deg = $&step_max"
echo "loss_max_db = $&loss_max"
echo "loss_var_db = $&loss_var"
echo "s11_db = $&s11_mid"
echo "s11_worst_db = $&s11_worst"
echo "vtune_mid = $&vmid"
echo "slope_max_deg_per_mv = $&slope_max"
echo "tuning_span_v = $&span"
let q_0 = bank_q[0]
let q_mid = bank_q[60]
let q_max = bank_q[npoints-1]
let q_min = minimum(bank_q)
echo "load_q_at_0 = $&q_0"
echo "load_q_mid = $&q_mid"
echo "load_q_at_max = $&q_max"
echo "load_q_min = $&q_min"

* control pin with en low: the ladders open
alter ven dc = 0
alter vtune dc = 1.2
op
let ioff = -i(vtune) * 1e9
echo "vtune_off_na = $&ioff"
.endc
.end
