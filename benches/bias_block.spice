Bias block: output currents, cascode base voltage and its load regulation, supply current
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

* next stage on vcas, on its own supply so that vsup carries the bias cell alone
vload vdd_load 0 {vdd}
vmc vcas vcas_next 0
xload vcas_next vdd_load 0 vcas_load

* extra load and the current that the VGA gain control returns to vcas
iextra vcas 0 dc 0
ireturn 0 vcas dc 0

* VGA cascode and steering bases (3.5 kohm, 0.56 pF, Nx=10 at 1.75 mA each) and
* buffer cascode base (1 kohm, 1.2 pF, Nx=10 at 4 mA)
.subckt vcas_load vcas vdd gnd
xr_cas vcas base_cas gnd rppd w=1e-6 l=13.27e-6
xc_cas base_cas gnd cap_cmim w=19.27e-6 l=19.27e-6
xq_cas vdd base_cas emit_cas gnd npn13G2 Nx=10
xre_cas emit_cas gnd gnd rppd w=20e-6 l=25e-6
xr_steer vcas base_steer gnd rppd w=1e-6 l=13.27e-6
xc_steer base_steer gnd cap_cmim w=19.27e-6 l=19.27e-6
xq_steer vdd base_steer emit_steer gnd npn13G2 Nx=10
xre_steer emit_steer gnd gnd rppd w=20e-6 l=25e-6
xr_buf vcas base_buf gnd rppd w=1e-6 l=3.598e-6
xc_buf base_buf gnd cap_cmim w=28.23e-6 l=28.23e-6
xq_buf vdd base_buf emit_buf gnd npn13G2 Nx=10
xre_buf emit_buf gnd gnd rppd w=40e-6 l=21.4e-6
.ends vcas_load

.options method=gear reltol=1e-4

.control
* power-down current at the deck's temperature, after en falls
save i(vsup)
tran 1n 2u
meas tran ioff avg i(vsup) from=1.5u to=2u
set ioff_amp = $&ioff

* operating point at the deck's temperature
* Clear the save list first, or the operating points keep i(vsup) alone.
delete all
op
let ivga_ua = i(vmv)*1e6
let ibuf_ua = i(vmb)*1e6
let vcas_v = v(vcas)
let core_ua = @q.xbias.xq1.qnpn13g2[ic]*1e6
let idd_on_ua = -i(vsup)*1e6
let load_ua = i(vmc)*1e6
let mirror_ratio = @n.xbias.xmpa.nsg13_lv_pmos[ids]/@n.xbias.xmpb.nsg13_lv_pmos[ids]
* output mirrors against the core branches, scaled by the drawn widths
let iptat = abs(@n.xbias.xmpb.nsg13_lv_pmos[ids])
let ictat = abs(@n.xbias.xmpc.nsg13_lv_pmos[ids])
let ivga_ratio = i(vmv)/(iptat*12.38/10.5 + ictat*18.25/4.9)
let ibuf_ratio = i(vmb)/(iptat*14.02/10.5 + ictat*20.73/4.9)
set vcas_zero = $&vcas_v
set ivga_ua = $&ivga_ua
set ibuf_ua = $&ibuf_ua
set core_ua = $&core_ua
set idd_on_ua = $&idd_on_ua
set load_ua = $&load_ua
set mirror_ratio = $&mirror_ratio
set ivga_ratio = $&ivga_ratio
set ibuf_ratio = $&ibuf_ratio

* load regulation: 40 uA more load, then 30 uA returned
alter iextra dc = 40u
op
let vcas_load_mv = ($vcas_zero - v(vcas))*1e3
let core_load_ua = @q.xbias.xq1.qnpn13g2[ic]*1e6
set vcas_load_mv = $&vcas_load_mv
set core_load_ua = $&core_load_ua
alter iextra dc = 0
alter ireturn dc = 30u
op
let vcas_return_mv = (v(vcas) - $vcas_zero)*1e3
set vcas_return_mv = $&vcas_return_mv
alter ireturn dc = 0

* operating points over temperature
set temp = -40
op
let iv = i(vmv)
let ib = i(vmb)
set iv_cold = $&iv
set ib_cold = $&ib
let vc = v(vcas)
set vcas_cold = $&vc
let ratio = @n.xbias.xmpa.nsg13_lv_pmos[ids]/@n.xbias.xmpb.nsg13_lv_pmos[ids]
set ratio_cold = $&ratio
set temp = 85
op
let iv = i(vmv)
let ib = i(vmb)
set iv_hot = $&iv
set ib_hot = $&ib
let vc = v(vcas)
set vcas_hot = $&vc
let ratio = @n.xbias.xmpa.nsg13_lv_pmos[ids]/@n.xbias.xmpb.nsg13_lv_pmos[ids]
set ratio_hot = $&ratio
set temp = 27
op
let iv = i(vmv)
let ib = i(vmb)
compose ivs values $iv_cold $iv_hot $&iv
compose ibs values $ib_cold $ib_hot $&ib
let spread_v = 100*(vecmax(ivs)-vecmin(ivs))/mean(ivs)
let spread_b = 100*(vecmax(ibs)-vecmin(ibs))/mean(ibs)
let ibias_spread_pct = max(spread_v, spread_b)
echo "ivga_ua = $ivga_ua"
echo "ibuf_ua = $ibuf_ua"
echo "vcas_v = $vcas_zero"
echo "vcas_m40c_v = $vcas_cold"
echo "vcas_85c_v = $vcas_hot"
echo "vcas_load40_mv = $vcas_load_mv"
echo "vcas_return30_mv = $vcas_return_mv"
echo "next_stage_load_ua = $load_ua"
echo "ivga_spread_pct = $&spread_v"
echo "ibuf_spread_pct = $&spread_b"
echo "ibias_spread_pct = $&ibias_spread_pct"
echo "core_ua = $core_ua"
echo "mirror_ratio = $mirror_ratio"
echo "ivga_ratio = $ivga_ratio"
echo "ibuf_ratio = $ibuf_ratio"
echo "mirror_ratio_m40c = $ratio_cold"
echo "mirror_ratio_85c = $ratio_hot"
echo "core_load_ua = $core_load_ua"
echo "idd_on_ua = $idd_on_ua"
let idd_off_na = -$ioff_amp*1e9
echo "idd_off_na = $&idd_off_na"
.endc
.end
