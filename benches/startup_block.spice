Bias block start-up: supply ramp with en high, en edge with the supply up, and settling of the outputs
* supply ramp over 1 us, en tied to the supply
xramp vdd_ramp vdd_ramp 0 ivga_ramp ibuf_ramp vcas_ramp bias
vramp vdd_ramp 0 pwl(0 0 1u {vdd})
xqv_ramp ivga_ramp ivga_ramp ev_ramp 0 npn13G2 Nx=1
xrv_ramp ev_ramp 0 0 rppd w=4e-6 l=1.5e-6
xqb_ramp ibuf_ramp ibuf_ramp eb_ramp 0 npn13G2 Nx=1
xrb_ramp eb_ramp 0 0 rppd w=4e-6 l=1.5e-6
xload_ramp vcas_ramp vdd_ramp 0 vcas_load

* en edge at 20 ns with the supply up, 10 uA load step at 600 ns
xedge en_edge vdd_edge 0 ivga_edge ibuf_edge vcas_edge bias
vedge vdd_edge 0 {vdd}
ven en_edge 0 pwl(0 0 20n 0 20.1n {vdd})
vmv_edge ivga_edge qv_edge 0
xqv_edge qv_edge qv_edge ev_edge 0 npn13G2 Nx=1
xrv_edge ev_edge 0 0 rppd w=4e-6 l=1.5e-6
vmb_edge ibuf_edge qb_edge 0
xqb_edge qb_edge qb_edge eb_edge 0 npn13G2 Nx=1
xrb_edge eb_edge 0 0 rppd w=4e-6 l=1.5e-6
xload_edge vcas_edge vdd_edge 0 vcas_load
istep_edge vcas_edge 0 pwl(0 0 600n 0 600.5n 10u)

* the same edge with 30 uA returned to vcas by the VGA gain control
xret en_edge vdd_edge 0 ivga_ret ibuf_ret vcas_ret bias
xqv_ret ivga_ret ivga_ret ev_ret 0 npn13G2 Nx=1
xrv_ret ev_ret 0 0 rppd w=4e-6 l=1.5e-6
xqb_ret ibuf_ret ibuf_ret eb_ret 0 npn13G2 Nx=1
xrb_ret eb_ret 0 0 rppd w=4e-6 l=1.5e-6
xload_ret vcas_ret vdd_edge 0 vcas_load
ireturn_ret 0 vcas_ret dc 30u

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
* Q1 collector current is the current of one core branch
save @q.xramp.xq1.qnpn13g2[ic] @q.xedge.xq1.qnpn13g2[ic] i(vmv_edge) v(vcas_edge) v(vcas_ret) v(vcas_ramp)
tran 0.1n 1.25u 0 0.5n
meas tran core_ramp find @q.xramp.xq1.qnpn13g2[ic] at=1.2u
meas tran core_en find @q.xedge.xq1.qnpn13g2[ic] at=220n
meas tran vcas_ramp_v find v(vcas_ramp) at=1.2u
meas tran ivga_final find i(vmv_edge) at=500n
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
echo "vcas_ramp_v = $&vcas_ramp_v"

* vcas and ivga after the en edge: overshoot, settling to 2 % and to 100 uV
meas tran vcas_final find v(vcas_edge) at=500n
meas tran vcas_max max v(vcas_edge) from=20n to=500n
meas tran vcas_20ns find v(vcas_edge) at=40n
meas tran vcas_40ns find v(vcas_edge) at=60n
meas tran vcas_60ns find v(vcas_edge) at=80n
meas tran vcas_100ns find v(vcas_edge) at=120n
let vcas_error = abs(v(vcas_edge)-vcas_final)
let vcas_band = 0.02*vcas_final
meas tran t_vcas2 when vcas_error=$&vcas_band cross=last from=20n to=500n
meas tran t_vcas100u when vcas_error=100u cross=last from=20n to=500n
let ivga_error = abs(i(vmv_edge)/ivga_final-1)
meas tran t_ivga2 when ivga_error=0.02 cross=last from=20n to=500n
let vcas_overshoot_pct = 100*(vcas_max-vcas_final)/vcas_final
let vcas_2pct_ns = (t_vcas2-20e-9)*1e9
let vcas_settle_ns = (t_vcas100u-20e-9)*1e9
let ivga_2pct_ns = (t_ivga2-20e-9)*1e9
echo "vcas_final_v = $&vcas_final"
echo "vcas_20ns_v = $&vcas_20ns"
echo "vcas_40ns_v = $&vcas_40ns"
echo "vcas_60ns_v = $&vcas_60ns"
echo "vcas_100ns_v = $&vcas_100ns"
echo "vcas_overshoot_pct = $&vcas_overshoot_pct"
echo "vcas_2pct_ns = $&vcas_2pct_ns"
echo "vcas_settle_ns = $&vcas_settle_ns"
echo "ivga_2pct_ns = $&ivga_2pct_ns"

* the same with 30 uA returned to vcas
meas tran ret_final find v(vcas_ret) at=500n
meas tran ret_max max v(vcas_ret) from=20n to=500n
let ret_error = abs(v(vcas_ret)-ret_final)
meas tran t_ret100u when ret_error=100u cross=last from=20n to=500n
let vcas_ret_overshoot_pct = 100*(ret_max-ret_final)/ret_final
let vcas_ret_settle_ns = (t_ret100u-20e-9)*1e9
echo "vcas_ret_final_v = $&ret_final"
echo "vcas_ret_overshoot_pct = $&vcas_ret_overshoot_pct"
echo "vcas_ret_settle_ns = $&vcas_ret_settle_ns"

* 10 uA load step at 600 ns: size, overshoot against the step, settling to 2 % of the step
meas tran step_end find v(vcas_edge) at=1.19u
meas tran step_min min v(vcas_edge) from=600n to=1.19u
let vcas_step_mv = (vcas_final-step_end)*1e3
let vcas_step_overshoot_pct = 100*(step_end-step_min)/(vcas_final-step_end)
let step_error = abs(v(vcas_edge)-step_end)
let step_band = 0.02*(vcas_final-step_end)
meas tran t_step when step_error=$&step_band cross=last from=600n to=1.19u
let vcas_step_settle_ns = (t_step-600e-9)*1e9
echo "vcas_step_mv = $&vcas_step_mv"
echo "vcas_step_overshoot_pct = $&vcas_step_overshoot_pct"
echo "vcas_step_settle_ns = $&vcas_step_settle_ns"

* residual from 60 to 100 ns after the edge, less mean and slope
linearize v(vcas_edge) v(vcas_ret) i(vmv_edge)
let x = time[800,1200]
let x = x - mean(x)
let y = v(vcas_edge)[800,1200]
let r = y - mean(y) - x*mean(x*y)/mean(x*x)
let vcas_resid_uv = sqrt(mean(r*r))*1e6
let y = v(vcas_ret)[800,1200]
let r = y - mean(y) - x*mean(x*y)/mean(x*x)
let vcas_ret_resid_uv = sqrt(mean(r*r))*1e6
let y = i(vmv_edge)[800,1200]
let r = y - mean(y) - x*mean(x*y)/mean(x*x)
let ivga_resid_ppm = sqrt(mean(r*r))/mean(y)*1e6
echo "vcas_resid_uv = $&vcas_resid_uv"
echo "vcas_ret_resid_uv = $&vcas_ret_resid_uv"
echo "ivga_resid_ppm = $&ivga_resid_ppm"
.endc
.end
