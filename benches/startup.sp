start-up of the reference with the supplies ramped and power-down held low
.include spice/lp60_inductor.spice
.include spice/lp60_wire.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES RAMPED FROM ZERO
vsup vdd 0 pwl(0 0 100n 0 1.1u {vdd})
vsupl vddl 0 pwl(0 0 100n 0 1.1u {vddl})

* POWER-DOWN PIN HELD LOW
vpdin pd_in 0 0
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
save i(vsense)
tran 1n 1.4u 0 1n
meas tran ic avg i(vsense) from=1.3u to=1.4u
let ic_ma = ic*1000
print ic_ma
.endc
.end
