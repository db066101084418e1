# sar_ctrl to sg13g2_stdcell: yosys -c scripts/synth_sar_ctrl.tcl (LIBERTY, SYNTH_DIR set)
yosys -import

set liberty $::env(LIBERTY)
set out_dir $::env(SYNTH_DIR)

read_liberty -lib $liberty
read_slang -D SG13G2_CELLS --top sar_ctrl rtl/sar_ctrl.sv rtl/clock_gate.sv
hierarchy -check -top sar_ctrl

synth -top sar_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Constant drivers
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Port aliases
# An output port driven by another port's net gets its own buffer, so that
# every port stays a separate pin.
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
tee -o $out_dir/sar_ctrl.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out_dir/sar_ctrl.v
