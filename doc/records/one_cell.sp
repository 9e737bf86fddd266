* one gm_cell for the headroom records: ib PTAT from ibias at 27 C, inputs at vcm through 1 kOhm,
* outputs held at vcm; the including deck sets ibias and band and includes the cells
vsup vdd 0 {vdd}
biib vdd ib i={ibias*(temper+273.15)/300.15}
vcm vcm 0 0.9
vrng rng 0 {vdd*band}
vrngb rng_b 0 {vdd*(1-band)}
vinp sp vcm dc 0 ac 0.5
vinn sn vcm dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
xg inp inn outp outn dp dn vcm cm cm ib rng rng_b vdd 0 gm_cell
vop outp vcm 0
von outn vcm 0
