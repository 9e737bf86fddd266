* function: whole filter from a supply ramp, both ranges, range switched live
.include leaves.sp
.include fixture.sp

* Unequal codes far apart, so that either slip moves a cutoff by more than the untrimmed spread.
* Code 9 puts the low range at 4.9 to 5.6 MHz over the corners and code 0 the high range at 12 to
* 17 MHz. Swapped trim buses drop the low range to 3.0 to 3.8 MHz, and a range pin that never
* switches leaves the high window in the low range. The low range cannot go higher: the output
* common mode rises with the code and with temperature, to 14 mV above vcm at code 9 at ff, 125 C
* (21 to 34 mV at 125 C for tt, ss and fs in the crossing sweep), and start-up is judged on a 20 mV band.
.param code_lo=9 code_hi=0 range_hi=0 cload=4p
.param supply_start=0 t_ramp=1u range_step=1 t_switch=4u

* For each range, a tone at its passband edge and one at ten times its nominal cutoff, 12.5 mV a
* side each. A healthy part loses at most 2.4 dB at the edge tones (4.5 and 10 MHz), and either
* slip leaves one of them 4.7 dB down or more. The AC magnitudes serve the closing AC runs only.
vsp1 sp t1p ac 0.5 sin(0 12.5m 4.5meg)
vsp2 t1p t2p sin(0 12.5m 50meg)
vsp3 t2p t3p sin(0 12.5m 10meg)
vsp4 t3p vref sin(0 12.5m 200meg)
vsn1 sn t1n ac 0.5 180 sin(0 -12.5m 4.5meg)
vsn2 t1n t2n sin(0 -12.5m 50meg)
vsn3 t2n t3n sin(0 -12.5m 10meg)
vsn4 t3n vref sin(0 -12.5m 200meg)

* The supply ramps to 1 us, the low range is read from 3.5 to 3.9 us and the range switches at
* 4 us, so the slowest start-up (1.67 us at sf, -40 C, 1.62 V) still holds its band for 1.3 us.
* The low range's gain at ss settles about 0.9 us after its common mode, hence 3.5 us. The high
* range is read from 4.9 to 5.3 us, 0.9 us after the switch, within 0.01 dB of a window a second
* later. Two periods of 4.5 MHz leave about 0.05 dB of error from the 1 MHz product of 4.5 and 10 MHz.

* KLU factors the whole IP's matrix in a third of the default solver's time. The 0.4 ns step
* stays: at 0.8 ns the high range's rejection moved by 1.3 dB, because the 200 MHz tone then has
* only six points a period. At 0.2 ns rejection_hi reads about 0.4 dB lower, and rejection_lo,
* which sets the rows, moves by 0.02 dB.
.option klu
.save v(outp) v(outn) v(sp) v(sn)
.tran 0.4n 5.31u 0 0.4n uic

* small-signal gain at both passband tones, same codes, supply and temperature
.control
set num_threads=1
run
write function.raw v(outp) v(outn) v(sp) v(sn)
option noopiter
alterparam supply_start=1
reset
ac lin 1 4.5meg 4.5meg
write function_ac_lo.raw v(outp) v(outn) v(sp) v(sn)
alterparam range_hi=1
reset
ac lin 1 10meg 10meg
write function_ac_hi.raw v(outp) v(outn) v(sp) v(sn)
.endc
