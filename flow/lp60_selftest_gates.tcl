yosys read_slang rtl/lp60_selftest.sv --top lp60_selftest
yosys read_liberty -lib $::env(LIBERTY)

# SYNTHESIS
yosys synth -top lp60_selftest -flatten
yosys dfflibmap -liberty $::env(LIBERTY)
yosys abc -liberty $::env(LIBERTY)
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# REPORTS AND NETLISTS
yosys check -assert
yosys tee -o build/netlist/lp60_selftest_gates.stat stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr build/netlist/lp60_selftest_gates.v
yosys write_json build/netlist/lp60_selftest_gates.json
