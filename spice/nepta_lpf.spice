* nepta_lpf: Tow-Thomas biquad of four gm_cells, with its bias DAC and trim decoder

.subckt nepta_lpf inp inn outp outn vcm iref trim_lo_0 trim_lo_1 trim_lo_2 trim_lo_3
+ trim_hi_0 trim_hi_1 trim_hi_2 trim_hi_3 range vdd vss

* trim decoder and bias
xdec trim_lo_0 trim_lo_1 trim_lo_2 trim_lo_3 trim_hi_0 trim_hi_1 trim_hi_2 trim_hi_3 range
+ therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 therm_7 therm_8 therm_9 therm_10
+ therm_11 therm_12 therm_13 therm_14 rng rng_b vdd vss trim_dec
xdac iref therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 therm_7 therm_8 therm_9
+ therm_10 therm_11 therm_12 therm_13 therm_14 ib1 ib2 ib3 ib4 vdd vss bias_dac

* G1 input, G2 damping at X, G3 X to Y, G4 Y back to X
* Each OTA inverts (dp mirrors to outn). G4's inputs are crossed so that the
* X-Y loop is negative, and the output is in phase with the input at DC.
* G1 and G4 share their mirror diodes, so the DC gain is the ratio of their pairs.
* Each cell's CMFB output (cmfb) is joined to its own cmc here.
xg1 inp inn xp xn d14p d14n vcm cm1 cm1 ib1 rng rng_b vdd vss gm_cell
xg2 xp xn xp xn d2p d2n vcm cm2 cm2 ib2 rng rng_b vdd vss gm_cell
xg3 xp xn outp outn d3p d3n vcm cm3 cm3 ib3 rng rng_b vdd vss gm_cell
xg4 outn outp xp xn d14p d14n vcm cm4 cm4 ib4 rng rng_b vdd vss gm_cell

* integrating capacitors, top plate on the signal
* C1 = 7.7 pF a side. C2 = 11.3 pF plus the 4 pF sampler, so C2 = 2 C1 and Q = 0.71.
* Twice the first cut's, with twice the current, for noise.
* Units of at most 30 um a side, since the kit's MIM generator stops there: C1 is six of 25.22 um
* (7.72 pF) and C2 nine of 24.9 um (11.29 pF), the values of the single squares that they replace.
xc1p0 c1p vss sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1
xc1p1 c1p vss sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1
xc1p2 c1p vss sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1
xc1p3 c1p vss sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1
xc1p4 c1p vss sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1
xc1p5 c1p vss sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1

xc1n0 c1n vss sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1
xc1n1 c1n vss sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1
xc1n2 c1n vss sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1
xc1n3 c1n vss sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1
xc1n4 c1n vss sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1
xc1n5 c1n vss sky130_fd_pr__cap_mim_m3_1 w=25.22 l=25.22 mult=1

xc2p0 c2p vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2p1 c2p vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2p2 c2p vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2p3 c2p vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2p4 c2p vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2p5 c2p vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2p6 c2p vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2p7 c2p vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2p8 c2p vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1

xc2n0 c2n vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2n1 c2n vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2n2 c2n vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2n3 c2n vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2n4 c2n vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2n5 c2n vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2n6 c2n vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2n7 c2n vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1
xc2n8 c2n vss sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 mult=1

* phase lead under each capacitor, about 175 and 120 Ohm of poly
* The mirror's pole near 170 MHz lags each integrator by 7 degrees at 20 MHz, which raised the
* high range's cutoff 18% above four times the low range's. The zero of R and C (1.3 ns) cancels most of it.
xr1p xp c1p sky130_fd_pr__res_generic_po w=2 l=7 mult=1
xr1n xn c1n sky130_fd_pr__res_generic_po w=2 l=7 mult=1
xr2p outp c2p sky130_fd_pr__res_generic_po w=2.9 l=7 mult=1
xr2n outn c2n sky130_fd_pr__res_generic_po w=2.9 l=7 mult=1

* wire estimates
cw_xp xp vss 30f
cw_xn xn vss 30f
cw_outp outp vss 25f
cw_outn outn vss 25f
cw_d14p d14p vss 10f
cw_d14n d14n vss 10f
cw_c1p c1p vss 5f
cw_c1n c1n vss 5f
cw_c2p c2p vss 5f
cw_c2n c2n vss 5f
cw_d2p d2p vss 5f
cw_d2n d2n vss 5f
cw_d3p d3p vss 5f
cw_d3n d3n vss 5f
* cmfb pin to cmc pin, up to 105 um apart in the drawn cell
cw_cm1 cm1 vss 10f
cw_cm2 cm2 vss 10f
cw_cm3 cm3 vss 10f
cw_cm4 cm4 vss 10f
cw_ib1 ib1 vss 15f
cw_ib2 ib2 vss 15f
cw_ib3 ib3 vss 15f
cw_ib4 ib4 vss 15f
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_rng rng vss 80f
cw_rng_b rng_b vss 80f
cw_vcm vcm vss 60f
cw_iref iref vss 10f
cw_therm_0 therm_0 vss 20f
cw_therm_1 therm_1 vss 20f
cw_therm_2 therm_2 vss 20f
cw_therm_3 therm_3 vss 20f
cw_therm_4 therm_4 vss 20f
cw_therm_5 therm_5 vss 20f
cw_therm_6 therm_6 vss 20f
cw_therm_7 therm_7 vss 20f
cw_therm_8 therm_8 vss 20f
cw_therm_9 therm_9 vss 20f
cw_therm_10 therm_10 vss 20f
cw_therm_11 therm_11 vss 20f
cw_therm_12 therm_12 vss 20f
cw_therm_13 therm_13 vss 20f
cw_therm_14 therm_14 vss 20f
.ends nepta_lpf
