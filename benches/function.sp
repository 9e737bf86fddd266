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
.param supply_start=0 t_ramp=1u range_step=1 t_switch=5.2u

* For each range, a tone at its passband edge and one at ten times its nominal cutoff, 12.5 mV a
* side each. A healthy part loses at most 2.4 dB at the edge tones (4.5 and 10 MHz), and either
* slip leaves one of them 4.7 dB down or more.
vsp1 sp t1p sin(0 12.5m 4.5meg)
vsp2 t1p t2p sin(0 12.5m 50meg)
vsp3 t2p t3p sin(0 12.5m 10meg)
vsp4 t3p vref sin(0 12.5m 200meg)
vsn1 sn t1n sin(0 -12.5m 4.5meg)
vsn2 t1n t2n sin(0 -12.5m 50meg)
vsn3 t2n t3n sin(0 -12.5m 10meg)
vsn4 t3n vref sin(0 -12.5m 200meg)

* KLU factors the whole IP's matrix in a third of the default solver's time. The 0.4 ns step
* stays: at 0.8 ns the high range's rejection moved by 1.3 dB, because the 200 MHz tone then has
* only six points a period.
.option klu
.save v(outp) v(outn) v(sp) v(sn)
.tran 0.4n 7.05u 0 0.4n uic

.control
set num_threads=1
run
write function.raw v(outp) v(outn) v(sp) v(sn)
.endc
