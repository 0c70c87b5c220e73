# Sequencer synthesis onto sg13g2_stdcell, typical Liberty
# Run from anywhere with: yosys -c flow/synth_sequencer.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $root/build/rtl
file mkdir $out

# abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp

yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/amux_sequencer.sv
yosys synth -top amux_sequencer -flatten

# Cell mapping
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# Ties and buffers for OpenROAD
# OpenROAD's Verilog reader turns a constant into a floating net (1'b1 became one_ in the CDL), so
# constants go to tie cells. Nets joined by assign get a buffer, so that each port keeps its own net.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

# The gate-level subcircuit keeps a name apart from the RTL module
yosys rename amux_sequencer amux_sequencer_gates
yosys check -assert
yosys tee -o $out/amux_sequencer_synth.rpt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out/amux_sequencer_gates.v
