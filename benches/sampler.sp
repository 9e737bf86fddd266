* sampler: the filter with its ADC sampler clocked at 100 MS/s, then held in track, one range
.include leaves.sp
.include fixture.sp

* The codes that both ranges trim to at tt, 27 C and 1.8 V.
.param code_lo=7 code_hi=5 range_hi=0 cload=4p

* 100 MS/s, 5 ns in track and 5 ns in hold between edge midpoints, clocked from 0.5 us
.param t_clock=0.5u t_sample=10n t_hold=5n t_edge=1n

* passband tone, 100 mVpp differential: 1 MHz in the low range, 4 MHz in the high range
.param f_tone={1meg + 3meg*range_hi}
vsp sp vref sin(0 25m {f_tone})
vsn sn vref sin(0 -25m {f_tone})

.save v(outp) v(outn) v(lp) v(ln) v(strk)
.tran 0.1n 2.5u 0 0.1n

.control
set num_threads=1
run
write sampler_clocked.raw v(outp) v(outn) v(lp) v(ln) v(strk)
* the same run with the sampler always in track, for reference
alterparam t_clock=1
reset
run
write sampler_track.raw v(outp) v(outn) v(lp) v(ln) v(strk)
.endc
