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

.options method=gear reltol=1e-4

* Both supplies start from zero, so the run starts from rest (uic) and needs no operating
* point, which a dead core at -40 C can make unsolvable.
.control
save @q.xramp.xbias.xq1.qnpn13g2[ic] @q.xedge.xbias.xq1.qnpn13g2[ic]
tran 0.1n 1.2u 0 0.5n uic
meas tran core_ramp find @q.xramp.xbias.xq1.qnpn13g2[ic] at=1.2u
meas tran core_edge find @q.xedge.xbias.xq1.qnpn13g2[ic] at=500n
let core_ramp_ua = core_ramp*1e6
let core_en_ua = core_edge*1e6
let core_ua = min(core_ramp_ua, core_en_ua)
echo "core_ramp_ua = $&core_ramp_ua"
echo "core_en_ua = $&core_en_ua"
echo "core_ua = $&core_ua"
.endc
.end
