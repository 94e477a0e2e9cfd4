yosys read_slang rtl/sar.sv --top sar
yosys synth -top sar -flatten
yosys dfflibmap -liberty $::env(LIBERTY)
yosys abc -liberty $::env(LIBERTY)
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr -noexpr build/sar/sar_cells.v
