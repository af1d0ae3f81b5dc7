# run with yosys -c; writes the mapped sequencer as blif for seq_spice.tcl
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output [lindex $argv 0]

yosys read_liberty -lib $liberty
yosys read_slang rtl/kislo_seq.sv --top kislo_seq

yosys synth -top kislo_seq -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# tie cell for the first synchroniser flop's constant input
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# ready and lo_en are one net, and a subcircuit cannot join two ports without a device
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean

yosys check -assert
yosys stat
yosys write_blif -impltf -cname $output
