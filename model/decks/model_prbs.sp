labpulse60 envelope model, 2.5 Gb/s PRBS7 after wake-up in both modes
.temp $TEMP
.param mode=0

* PINS
* The pattern is x^7 + x^6 + 1 from a seed of all ones, 127 bits from 56 ns and a zero after.
vpd pd 0 pwl(0 $VDDL 2n $VDDL 2.02n 0)
vdata data 0 pwl($PATTERN)
viso iso 0 {mode*$VDDL}
vidle idle 0 0

* -25 DBM SOURCE FROM 52 NS INTO A MATCHED INPUT
vrf rf_emf 0 pwl(0 0 52n 0 52.02n 35.6m)
rsource rf_emf rf_in 50
rinput rf_in 0 50

nmacro data pd iso idle idle idle rf_in rf_out det rep decision lp60_macro
.model lp60_macro lp60_envelope $PARAMETERS

.control
set num_threads=1
pre_osdi $OSDI
tran 5p 108n 54n 5p
write model_prbs.raw v(rf_out) v(rf_emf) v(data)

alterparam mode=1
reset
tran 5p 108n 54n 5p
write model_prbs_iso.raw v(rf_out) v(rf_emf) v(data)
.endc
.end
