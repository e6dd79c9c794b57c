# PaceGuard logic synthesis

yosys -import
set liberty $::env(LIBERTY)

# read and elaborate
read_liberty -lib $liberty
read_slang rtl/pg_logic.sv --top pg_logic
hierarchy -check -top pg_logic

# map to the kit's cells
synth -top pg_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# report and write
tee -o build/logic/cells.txt stat -liberty $liberty
write_verilog -noattr build/logic/pg_logic.v
check -assert
write_json build/logic/pg_logic.json
write_verilog -noattr build/logic/pg_logic.v
