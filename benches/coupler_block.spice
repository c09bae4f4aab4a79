Input coupler alone at 28 GHz, 50 ohm at every port
.include spice/passives.spice
.include spice/timeslotcanceller.spice

vsource source 0 dc 0 ac 2
rsource source tx_in 50
rline tx_out 0 50
rsample sample 0 50
xcoupler tx_in tx_out sample 0 coupler

.control
ac lin 3 27.5e9 28.5e9
let line = -db(v(tx_out))
let coupling = db(v(sample))
let match = db(v(tx_in) - 1)
let line_loss_db = maximum(line)
let coupling_db = minimum(coupling)
let s11_db = maximum(match)
echo "line_loss_db = $&line_loss_db"
echo "coupling_db = $&coupling_db"
echo "s11_db = $&s11_db"
.endc
.end
