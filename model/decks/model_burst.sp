labpulse60 envelope model, wake-up then the burst bench's 2.5 Gb/s burst
.temp $TEMP

* PINS
vpd pd 0 pwl(0 $VDDL 2n $VDDL 2.02n 0)
vdata data 0 pwl(0 0 56n 0 56.02n $VDDL 58.8n $VDDL 58.82n 0 61.2n 0 61.22n $VDDL 61.6n $VDDL 61.62n 0)
vidle idle 0 0

* -25 DBM SOURCE FROM 52 NS INTO A MATCHED INPUT
* The model's rf_in is the incident wave, half the EMF.
vrf rf_emf 0 pwl(0 0 52n 0 52.02n 35.6m)
rsource rf_emf rf_in 50
rinput rf_in 0 50

nmacro data pd idle idle idle rf_in rf_out det rep decision lp60_macro
.model lp60_macro lp60_envelope $PARAMETERS

.control
set num_threads=1
pre_osdi $OSDI
tran 5p 63.2n 54n 5p
write model_burst.raw v(rf_out) v(rf_emf) v(data)
.endc
.end
