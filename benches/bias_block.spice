Bias block: output currents, cascode base and supply current against temperature
xbias en vdd 0 ivga ibuf vcas bias
vsup vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

* replicas in the VGA and the buffer
vmv ivga qv 0
xqv qv qv ev 0 npn13G2 Nx=1
xrv ev 0 0 rppd w=4e-6 l=1.5e-6
vmb ibuf qb 0
xqb qb qb eb 0 npn13G2 Nx=1
xrb eb 0 0 rppd w=4e-6 l=1.5e-6

* cascode base filter in an RF cell and 25 uA of base current
xrc vcas vf 0 rppd w=1e-6 l=7.4e-6
xcc vf 0 cap_cmim w=36e-6 l=36e-6
xrl vf 0 0 rppd w=1e-6 l=200e-6

.options method=gear reltol=1e-4

.control
* power-down current at the deck's temperature, after en falls
save i(vsup)
tran 1n 2u
meas tran ioff avg i(vsup) from=1.5u to=2u
set ioff_amp = $&ioff

* operating points over temperature
* Clear the save list first, or the operating points keep i(vsup) alone.
delete all
set temp = -40
op
let iv = i(vmv)
let ib = i(vmb)
set iv_cold = $&iv
set ib_cold = $&ib
set temp = 85
op
let iv = i(vmv)
let ib = i(vmb)
set iv_hot = $&iv
set ib_hot = $&ib
set temp = 27
op
let iv = i(vmv)
let ib = i(vmb)
compose ivs values $iv_cold $iv_hot $&iv
compose ibs values $ib_cold $ib_hot $&ib
let spread_v = 100*(vecmax(ivs)-vecmin(ivs))/mean(ivs)
let spread_b = 100*(vecmax(ibs)-vecmin(ibs))/mean(ibs)
let ibias_spread_pct = max(spread_v, spread_b)
let ivga_ua = i(vmv)*1e6
let ibuf_ua = i(vmb)*1e6
let vcas_v = v(vcas)
let core_ua = @q.xbias.xq1.qnpn13g2[ic]*1e6
let idd_on_ua = -i(vsup)*1e6
echo "ivga_ua = $&ivga_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "vcas_v = $&vcas_v"
echo "ivga_spread_pct = $&spread_v"
echo "ibuf_spread_pct = $&spread_b"
echo "ibias_spread_pct = $&ibias_spread_pct"
echo "core_ua = $&core_ua"
echo "idd_on_ua = $&idd_on_ua"
let idd_off_na = -$ioff_amp*1e9
echo "idd_off_na = $&idd_off_na"
.endc
.end
