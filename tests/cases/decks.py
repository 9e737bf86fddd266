"""Small ngspice decks with known answers."""

RC_R = 1e3
RC_C = 1e-9

# Single-pole RC, so v(out) = 1 / (1 + j w R C) and the cutoff is 159.155 kHz.
RC_DECK = f"""* rc low-pass
V1 in 0 dc 1 ac 1 sin(0 1 100k)
R1 in out {RC_R:g}
C1 out 0 {RC_C:g}
.control
set num_threads=1
ac dec 10 1k 100meg
write rc_ac_bin.raw v(in) v(out)
meas ac fc when vdb(out)=-3.0103
tran 100n 20u
write rc_tran_bin.raw v(in) v(out)
op
write rc_op_bin.raw
write rc_all_bin.raw ac1.all tran1.all op1.all
set filetype=ascii
setplot ac1
write rc_ac_asc.raw v(in) v(out)
setplot tran1
write rc_tran_asc.raw v(in) v(out)
setplot op1
write rc_op_asc.raw
write rc_all_asc.raw ac1.all tran1.all op1.all
echo r = {RC_R:g}
print v(out)
.endc
.end
"""

# A write of a vector that does not exist prints an Error line while ngspice
# still exits with status 0.
ERROR_LINE_DECK = """* error line, clean exit
V1 in 0 dc 1
R1 in 0 1k
.control
set num_threads=1
op
write broken.raw v(nosuch)
.endc
.end
"""

# An instance of an unknown subcircuit makes ngspice -b exit with status 1.
BAD_DECK = """* unknown subcircuit
V1 in 0 dc 1
X1 in 0 nosuch
.tran 1n 1u
.end
"""

# Runs for minutes, to be cut short by the timeout.
LONG_DECK = """* long transient
V1 in 0 sin(0 1 1meg)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
tran 1p 10m
.endc
.end
"""
