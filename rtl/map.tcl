# Map the control logic onto sg13g2_stdcell (typical) and refuse latches or unmapped cells
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl
file mkdir $out

read_slang -I rtl rtl/blq_sync.sv rtl/blq_window.sv rtl/blq_slip.sv rtl/blq_sequencer.sv rtl/blq_regs.sv \
  rtl/blq_logic.sv --top blq_logic
hierarchy -check -top blq_logic
synth -flatten -top blq_logic

# no latch may survive synthesis
select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero

# every cell must come from the library
select -assert-none t:\$*
select -assert-none t:* t:sg13g2_* %d

tee -o $out/blq_logic.stat stat -liberty $liberty
write_verilog -noattr $out/blq_logic.v
