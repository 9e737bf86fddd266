* top: high range cutoff at the top trim code
.include leaves.sp
.include fixture.sp

.param code_lo=15 code_hi=15 range_hi=1 cload=4p
vsp sp vref dc 0 ac 0.5
vsn sn vref dc 0 ac -0.5

.ac dec 100 100k 300meg
.control
set num_threads=1
run
let h = db(v(outp) - v(outn))
meas ac g0 find h at=100k
let drop = h - g0 + 3.0103
meas ac fc when drop=0 fall=1
let fc_hi_mhz = fc / 1e6
print fc_hi_mhz
.endc
