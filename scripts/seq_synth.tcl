# Tcl rather than .ys, so that the Liberty path follows $PDK_ROOT

set lib  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out  build/seq
file mkdir $out

# Cells left out: lpflow cells have extra supply pins (KAPWR, VPWRIN) that
# the channel does not have; probe cells are for test pads, not logic.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

# Kit cells as black boxes with pin directions, for check and stat.
yosys read_liberty -lib $lib
yosys read_slang rtl/aegna_seq.sv --top aegna_seq
yosys hierarchy -check -top aegna_seq
yosys synth -top aegna_seq -flatten
yosys opt_clean -purge

# Flops first (dfflibmap may add inverters), then the logic; abc gets no
# -constr, so it adds no buffers: every output drives tens of fF at 32 kHz.
yosys dfflibmap -liberty $lib {*}$dont_use
yosys opt
yosys abc -liberty $lib {*}$dont_use
yosys opt_clean -purge

# Constants through the kit's tie cell, never straight to a rail.
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys opt_clean -purge
yosys check -assert

yosys tee -q -o $out/aegna_seq_stat.txt stat -liberty $lib
yosys write_verilog -noattr -noexpr -nohex -nodec $out/aegna_seq_syn.v
