# scrib_seq onto the sg13g2 standard cells; run from the project root as yosys -c
yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# the clock gate is a kit cell in the RTL
read_liberty -lib $liberty
read_slang rtl/scrib_seq.sv
hierarchy -top scrib_seq
synth -top scrib_seq

dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

stat -liberty $liberty
write_json build/scrib_seq.json
write_verilog -noattr build/scrib_seq.v
