# DATASHEET: plots in doc/ and Touchstone files of the RF stage in build/datasheet/
# The benches run one after another, so no more than four ngspice runs are up at a time.
.PHONY: datasheet datasheet-plots

DATASHEET_CORNERS := typical,slow,slow_hot,fast
DATASHEET_SIM := signoff sim signoff/labpulse60.toml
DATASHEET_PLOTS := PYTHONPATH=python python3 -m labpulse.datasheet --runs build/datasheet --doc doc

datasheet: all
	$(DATASHEET_SIM) sp --corner $(DATASHEET_CORNERS) -j 4 --out build/datasheet/sp
	$(DATASHEET_SIM) burst --corner typical -j 4 --out build/datasheet/burst
	$(DATASHEET_SIM) model --corner $(DATASHEET_CORNERS) -j 4 --out build/datasheet/model
	$(DATASHEET_PLOTS)

datasheet-plots:
	$(DATASHEET_PLOTS)
