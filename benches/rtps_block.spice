rtps_block: RTPS phase and loss over vtune 0 to 1.2 V at 28 GHz, 50 ohm ports
.include spice/passives.spice
.include spice/rtps.spice

* Ports and control
vin source 0 dc 0 ac 2
rin source in 50
rout out 0 50
vtune drive 0 dc 0
rtune drive vtune 1k

xrtps in out vtune 0 rtps

.control
setplot const
let npoints = 49
let vt = 0.025*vector(49)
let phase = vector(49)
let loss = vector(49)
let match = vector(49)

* Sweep vtune in 25 mV steps
let k = 0
while const.k < const.npoints
  let vnow = const.vt[const.k]
  alter vtune dc = $&vnow
  ac lin 1 28e9 28e9
  let const.phase[const.k] = 180/pi*ph(v(out))
  let const.loss[const.k] = -db(v(out))
  let const.match[const.k] = db(v(in) - 1)
  destroy
  let const.k = const.k + 1
end
setplot const

* Unwrap phase
let k = 1
while k < npoints
  while phase[k] - phase[k-1] > 180
    let phase[k] = phase[k] - 360
  end
  while phase[k] - phase[k-1] < -180
    let phase[k] = phase[k] + 360
  end
  let k = k + 1
end

let phase_range = maximum(phase) - minimum(phase)
let loss_max = maximum(loss)
let loss_var = maximum(loss) - minimum(loss)
let s11_mid = match[24]
let s11_worst = maximum(match)

* vtune where the phase crosses the middle of its range
let phase_mid = (maximum(phase) + minimum(phase))/2
let vmid = -1
let k = 1
while k < npoints
  if vmid < 0
    if (phase[k] - phase_mid)*(phase[k-1] - phase_mid) <= 0
      let vmid = vt[k-1] + 0.025*(phase_mid - phase[k-1])/(phase[k] - phase[k-1])
    end
  end
  let k = k + 1
end

echo "phase_range_deg = $&phase_range"
echo "loss_max_db = $&loss_max"
echo "loss_var_db = $&loss_var"
echo "s11_db = $&s11_mid"
echo "s11_worst_db = $&s11_worst"
echo "vtune_mid = $&vmid"
.endc
.end
