* function: whole filter from a supply ramp, both ranges, range switched live
.include leaves.sp
.include fixture.sp

* Unequal codes, so that a decoder that mixes the two up moves both cutoffs.
.param code_lo=9 code_hi=5 range_hi=0 cload=4p
.param supply_start=0 t_ramp=1u range_step=1 t_switch=5.2u

* passband tone and one at ten times the cutoff, for each range, 12.5 mV a side each
vsp1 sp t1p sin(0 12.5m 1meg)
vsp2 t1p t2p sin(0 12.5m 50meg)
vsp3 t2p t3p sin(0 12.5m 4meg)
vsp4 t3p vref sin(0 12.5m 200meg)
vsn1 sn t1n sin(0 -12.5m 1meg)
vsn2 t1n t2n sin(0 -12.5m 50meg)
vsn3 t2n t3n sin(0 -12.5m 4meg)
vsn4 t3n vref sin(0 -12.5m 200meg)

.save v(outp) v(outn)
.tran 0.4n 7.05u 0 0.4n uic

.control
set num_threads=1
run
write function.raw v(outp) v(outn)
.endc
