hybrid_block: quadrature coupler alone at 28 GHz, 50 ohm ports
.include spice/passives.spice
.include spice/rtps.spice

* Ports
vin source 0 dc 0 ac 2
rin source in 50
rthrough through 0 50
rcoupled coupled 0 50
risolated isolated 0 50

xhybrid in through coupled isolated 0 hybrid

.control
ac lin 1 28e9 28e9
let s21 = v(through)
let s31 = v(coupled)
let s41 = v(isolated)
let s11 = v(in) - 1
let split = db(s21) - db(s31)
* The coupled port of a coupled-line coupler leads, so the sign of the difference is dropped.
let quadrature = abs(180/pi*cph(s21/s31))
let iso = db(s41)
let match = db(s11)
let through_db = db(s21)
let coupled_db = db(s31)
echo "split_db = $&split"
echo "quadrature_deg = $&quadrature"
echo "isolation_db = $&iso"
echo "s11_db = $&match"
echo "through_db = $&through_db"
echo "coupled_db = $&coupled_db"
.endc
.end
