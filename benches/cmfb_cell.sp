* cmfb_cell: common-mode loop of one gm_cell loaded as at node X, both ranges, codes 0 and 15

vsup vdd 0 {vdd}

* ADC reference through 1 kOhm; the inputs sit at vcm through the source's 1 kOhm a side
vref vref 0 0.9
rcm vref vcm 1k
rinp vref inp 1k
rinn vref inn 1k

* ib as the bias DAC gives it from the PTAT reference: 0.5 iref 4^(code/15), iref 10 uA at 27 C
vcode code 0 0
bib vdd ib i=5u*pow(4, v(code)/15)*(temper+273.15)/300.15

* range pin as the decoder drives it, through 1 kOhm
vrng srng 0 0
vrngb srngb 0 {vdd}
rrng srng rng 1k
rrngb srngb rng_b 1k

* the cell, its loop broken between its CMFB output and cmc
xdut inp inn outp outn dp dn vcm cmc cmfb ib rng rng_b vdd 0 gm_cell
vprobe cmc cmfb dc 0 ac 0
iprobe 0 cmc dc 0 ac 0

* Node X carries the CMFBs of G1, G2 and G4 on one capacitance, so each of them sees a third of
* it: the loop at X has three times the gain of a loop at Y and crosses unity highest (at 67 MHz
* against 15 MHz at Y with the sampler in hold, high range, code 15, tt). The cell therefore
* drives a third of X a side: two of C1's six units behind three times its 175 Ohm, and a
* third of the wire. cmfb_cell.py refuses the run when C1 in nepta_lpf no longer matches.
* The inputs sit at vcm, as G1's do. G2's inputs sit on X, where the current that its tail
* capacitance draws closes a second, positive common-mode path, so the filter's own cmfb bench
* reads up to 9 degrees less at X than this one (ss, -40 C). Tying this cell's inputs to its
* outputs would weigh that path three times over.
xcp0 cp 0 sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1
xcp1 cp 0 sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1
xcn0 cn 0 sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1
xcn1 cn 0 sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1
xrp outp cp sky130_fd_pr__res_generic_po w=2 l=21 mult=1
xrn outn cn sky130_fd_pr__res_generic_po w=2 l=21 mult=1
cw_outp outp 0 10f
cw_outn outn 0 10f
cw_cmc cmc 0 10f
cw_cp cp 0 2f
cw_cn cn 0 2f
* mirror diode nodes, unshared as in G2 and G3
cw_dp dp 0 5f
cw_dn dn 0 5f

.control
set num_threads=1
op
let level = v(vdd)
set supply = $&level

* low range, code 0
alter vcode dc = 0
alter vrng dc = 0
alter vrngb dc = $supply
op
write cmfb_cell_lo_0_op.raw v(outp) v(outn)
alter @vprobe[acmag] = 1
ac dec 20 10k 3g
write cmfb_cell_lo_0_v.raw v(cmc) v(cmfb) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10k 3g
write cmfb_cell_lo_0_i.raw v(cmc) v(cmfb) i(vprobe)
alter @iprobe[acmag] = 0

* low range, code 15
alter vcode dc = 15
op
write cmfb_cell_lo_15_op.raw v(outp) v(outn)
alter @vprobe[acmag] = 1
ac dec 20 10k 3g
write cmfb_cell_lo_15_v.raw v(cmc) v(cmfb) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10k 3g
write cmfb_cell_lo_15_i.raw v(cmc) v(cmfb) i(vprobe)
alter @iprobe[acmag] = 0

* high range, code 0
alter vcode dc = 0
alter vrng dc = $supply
alter vrngb dc = 0
op
write cmfb_cell_hi_0_op.raw v(outp) v(outn)
alter @vprobe[acmag] = 1
ac dec 20 10k 3g
write cmfb_cell_hi_0_v.raw v(cmc) v(cmfb) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10k 3g
write cmfb_cell_hi_0_i.raw v(cmc) v(cmfb) i(vprobe)
alter @iprobe[acmag] = 0

* high range, code 15
alter vcode dc = 15
op
write cmfb_cell_hi_15_op.raw v(outp) v(outn)
alter @vprobe[acmag] = 1
ac dec 20 10k 3g
write cmfb_cell_hi_15_v.raw v(cmc) v(cmfb) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10k 3g
write cmfb_cell_hi_15_i.raw v(cmc) v(cmfb) i(vprobe)
.endc
