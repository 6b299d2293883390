wake-up of the bias and the cascode after power-down is released
.include spice/lp60_inductor.spice
.include spice/lp60_wire.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}

* POWER-DOWN PIN
vpdin pd_in 0 pulse({vddl} 0 10n 100p 100p 1u 2u)
xpd pd_l pd_in vddl 0 sg13g2_buf_4

* BIAS
xbias pd_l vb1 vb2 det_base det_sink icmp vdd vddl 0 lp60_bias

* CASCODE WITH ITS LOADS
xcascode rf emit coll vb1 base2 vb2 0 lp60_cascode
xlb rf_in rf lp60_inductor l=180p
rterm rf_in 0 50
xle emit emit_wire lp60_inductor l=15p
xwire_emit emit_wire emit_sense lp60_wire len=20
vsense emit_sense 0 0
xlc vdd coll lp60_inductor l=600p
xwire_base2 base2 vb2 lp60_wire len=10

* DETECTORS AND COMPARATOR ON THE BIAS
xdet coll det_base det_sink det vdd 0 lp60_detector
xrep vdd det_base det_sink rep vdd 0 lp60_detector
xcmp det rep icmp pd_l decision vddl 0 lp60_comparator

.control
save v(pd_l) v(vddl) i(vsense)
tran 10p 160n 0 50p
meas tran rail find v(vddl) at=5n
meas tran t_release when v(pd_l)=0.5*rail fall=1
meas tran ic_final avg i(vsense) from=150n to=160n
let band = abs(i(vsense) - ic_final) - 0.02*abs(ic_final)
meas tran t_settled when band=0 cross=last
let settle_ns = (t_settled - t_release)*1e9
let ic_final_ma = ic_final*1000
print ic_final_ma
print settle_ns
.endc
.end
