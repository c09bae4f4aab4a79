Bias block start-up: supply ramp with en high, and en edge with the supply up
* supply ramp over 1 us, en tied to the supply
xramp vdd_ramp vdd_ramp 0 ivga_ramp ibuf_ramp vcas_ramp bias
vramp vdd_ramp 0 pwl(0 0 1u {vdd})
xqv_ramp ivga_ramp ivga_ramp ev_ramp 0 npn13G2 Nx=1
xrv_ramp ev_ramp 0 0 rppd w=4e-6 l=1.5e-6
xqb_ramp ibuf_ramp ibuf_ramp eb_ramp 0 npn13G2 Nx=1
xrb_ramp eb_ramp 0 0 rppd w=4e-6 l=1.5e-6
xrc_ramp vcas_ramp vf_ramp 0 rppd w=1e-6 l=7.4e-6
xcc_ramp vf_ramp 0 cap_cmim w=36e-6 l=36e-6
xrl_ramp vf_ramp 0 0 rppd w=1e-6 l=200e-6

* en edge at 20 ns with the supply up
xedge en_edge vdd_edge 0 ivga_edge ibuf_edge vcas_edge bias
vedge vdd_edge 0 {vdd}
ven en_edge 0 pwl(0 0 20n 0 20.1n {vdd})
vmv_edge ivga_edge qv_edge 0
xqv_edge qv_edge qv_edge ev_edge 0 npn13G2 Nx=1
xrv_edge ev_edge 0 0 rppd w=4e-6 l=1.5e-6
xqb_edge ibuf_edge ibuf_edge eb_edge 0 npn13G2 Nx=1
xrb_edge eb_edge 0 0 rppd w=4e-6 l=1.5e-6
xrc_edge vcas_edge vf_edge 0 rppd w=1e-6 l=7.4e-6
xcc_edge vf_edge 0 cap_cmim w=36e-6 l=36e-6
xrl_edge vf_edge 0 0 rppd w=1e-6 l=200e-6

.options method=gear reltol=1e-4

.control
* Q1 collector current is the current of one core branch
save @q.xramp.xq1.qnpn13g2[ic] @q.xedge.xq1.qnpn13g2[ic] i(vmv_edge)
tran 0.1n 1.2u 0 0.5n
meas tran core_ramp find @q.xramp.xq1.qnpn13g2[ic] at=1.2u
meas tran core_en find @q.xedge.xq1.qnpn13g2[ic] at=220n
meas tran ivga_final find i(vmv_edge) at=220n
let threshold = 0.9*ivga_final
meas tran t90 when i(vmv_edge)=$&threshold rise=1
let core_ramp_ua = core_ramp*1e6
let core_en_ua = core_en*1e6
let core_ua = min(core_ramp_ua, core_en_ua)
let wake_ns = (t90-20e-9)*1e9
echo "core_ramp_ua = $&core_ramp_ua"
echo "core_en_ua = $&core_en_ua"
echo "core_ua = $&core_ua"
echo "wake_ns = $&wake_ns"
.endc
.end
