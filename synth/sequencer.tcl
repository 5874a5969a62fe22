# Maps the sequencer to the kit's standard cells at the typical corner.
yosys -import
set liberty $::env(LIBERTY)

read_verilog -sv rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge
# A port driven by another port's net gets a buffer, so the SPICE subcircuit has no shorted ports.
insbuf -buf sg13g2_buf_1 A X
tee -o build/synth/cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr build/synth/sequencer.v
