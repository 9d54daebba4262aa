yosys -import

set liberty $::env(LIBERTY)
set build $::env(BUILD)

read_slang rtl/twinport_port.sv --top twinport_port
read_liberty -lib $liberty
synth -top twinport_port -flatten

dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean

# constants would otherwise reach the netlist as bare 0 and 1
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

tee -o $build/synth/twinport_port.stat stat -liberty $liberty
write_verilog -noattr $build/rtl/twinport_port.v
write_json $build/synth/twinport_port.json
