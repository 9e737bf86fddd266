# trim_dec synthesis to sky130_fd_sc_hd
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/trim_dec

read_liberty -lib $lib
read_verilog -sv rtl/trim_dec.sv
hierarchy -check -top trim_dec
synth -top trim_dec

# combinational only
select -assert-none t:\$*dff* t:\$*latch* t:\$*DFF* t:\$*DLATCH* t:\$_SR_*

# gates
# The lpflow cells are meant for power gating and the clock cells for clock trees.
# Each module is mapped on its own, before flattening, so that the decoders stay apart from the
# range select.
abc -liberty $lib -dont_use *lpflow* -dont_use *clk* -dont_use *probe*

# The select must stay one mux2 a bit, because an and-or form can glitch a held bit when range
# switches.
select -assert-count 15 trim_dec/t:sky130_fd_sc_hd__mux2*

flatten -noscopeinfo
hierarchy -top trim_dec
opt_clean

# output drivers
# rng and rng_b each carry 0.4 pF to four transconductors, and every therm bit drives one bias_dac leg switch.
# A buf_2 ahead of each buf_16 gives the range outputs the depth of the mux and buffer on every
# therm bit. With buf_8 instead, rng and rng_b would settle about 0.4 ns after the code.
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X w:rng w:rng_b
iopadmap -bits -outpad sky130_fd_sc_hd__buf_16 A:X w:rng w:rng_b
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X w:therm
opt_clean

# every cell from the kit
select -assert-none t:\$*
check -assert
stat -liberty $lib

write_verilog -noattr $out/trim_dec.v
write_json $out/trim_dec.json
