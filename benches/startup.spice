Macro start-up: PTAT core after a supply ramp with en high, and after an en edge with the supply up
.include spice/passives.spice
.include spice/rtps.spice
.include spice/timeslotcanceller.spice

* supply ramp over 1 us, en follows the supply
vramp vdd_ramp 0 pwl(0 0 1u {vdd})
ren_ramp vdd_ramp en_ramp 100
xramp tx_ramp txo_ramp lna_ramp vg_ramp vp_ramp en_ramp vdd_ramp 0 timeslotcanceller
rtx_ramp tx_ramp 0 50
rtxo_ramp txo_ramp 0 50
rlna_ramp lna_ramp 0 50
rvg_ramp vg_ramp 0 1k
rvp_ramp vp_ramp 0 1k

* en edge at 300 ns with the supply up since 0
vedge vdd_edge 0 pwl(0 0 1n {vdd})
ven en_src 0 pwl(0 0 300n 0 300.1n {vdd})
ren_edge en_src en_edge 100
xedge tx_edge txo_edge lna_edge vg_edge vp_edge en_edge vdd_edge 0 timeslotcanceller
rtx_edge tx_edge 0 50
rtxo_edge txo_edge 0 50
rlna_edge lna_edge 0 50
vvg vg_src 0 0.6
rvg_edge vg_src vg_edge 1k
vvp vp_src 0 0.6
rvp_edge vp_src vp_edge 1k

* bias cell alone on a slow supply ramp (10 us), where the gate lines track vddsw
* and only the start-up branch can wake the core
vslow vdd_slow 0 pwl(0 0 10u {vdd})
ren_slow vdd_slow en_slow 100
xslow en_slow vdd_slow 0 ivga_slow ibuf_slow vcas_slow bias
xqv_slow ivga_slow ivga_slow ev_slow 0 npn13G2 Nx=1
xrv_slow ev_slow 0 0 rppd w=4e-6 l=1.5e-6
xqb_slow ibuf_slow ibuf_slow eb_slow 0 npn13G2 Nx=1
xrb_slow eb_slow 0 0 rppd w=4e-6 l=1.5e-6

.options method=gear reltol=1e-4

* Both supplies start from zero, so the run starts from rest (uic) and needs no operating
* point, which a dead core at -40 C can make unsolvable.
.control
save @q.xramp.xbias.xq1.qnpn13g2[ic] @q.xedge.xbias.xq1.qnpn13g2[ic]
tran 0.1n 1.25u 0 0.5n uic
meas tran core_ramp find @q.xramp.xbias.xq1.qnpn13g2[ic] at=1.2u
meas tran core_edge find @q.xedge.xbias.xq1.qnpn13g2[ic] at=500n
let core_ramp_ua = core_ramp*1e6
let core_en_ua = core_edge*1e6
set core_ramp_ua = $&core_ramp_ua
set core_en_ua = $&core_en_ua

* slow ramp, checked at the end of the run, 2.2 us after the supply is up. A measure at a
* fixed time found the point out of the interval at slow and cold in one run, though the same
* deck found it when run again, so the final point is read instead.
* The step is held to 5 ns because the core wakes within a few ns, and with 10 ns the
* solver lost the ibuf load transistor at that edge at ss, 85 C (its self-heating node went
* to NaN) once the macros carried emitter coils.
save @q.xslow.xq1.qnpn13g2[ic]
tran 5n 12.2u 0 5n uic
let islow = @q.xslow.xq1.qnpn13g2[ic]
let core_slow = islow[length(islow) - 1]
let core_slow_ua = core_slow*1e6
let core_ua = min($core_ramp_ua, min($core_en_ua, core_slow_ua))
echo "core_ramp_ua = $core_ramp_ua"
echo "core_en_ua = $core_en_ua"
echo "core_slow_ua = $&core_slow_ua"
echo "core_ua = $&core_ua"
.endc
.end
