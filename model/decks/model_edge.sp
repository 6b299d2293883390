labpulse60 envelope model, the stage_edge deck's 400 ps data pulse on a CW 60 GHz tone
.temp $TEMP

* PINS
vpd pd 0 0
vdata data 0 pulse(0 $VDDL 100p 20p 20p 400p 10n)
vidle idle 0 0

* -25 DBM SOURCE INTO A MATCHED INPUT
* The model's rf_in is the incident wave, half the EMF.
vrf rf_emf 0 35.6m
rsource rf_emf rf_in 50
rinput rf_in 0 50

nmacro data pd idle idle idle idle rf_in rf_out det rep decision lp60_macro
.model lp60_macro lp60_envelope $PARAMETERS

.control
set num_threads=1
pre_osdi $OSDI
tran 1p 1.6n 0 1p
write model_edge.raw v(rf_out) v(rf_emf) v(data)
.endc
.end
