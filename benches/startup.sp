* startup: output common mode after a slow supply ramp, and with iref arriving after the supply
.include leaves.sp
.include fixture.sp

.param code_lo=8 code_hi=8 range_hi=0 cload=4p
.param supply_start=0 t_ramp=100u t_iref=-1u
vsp sp vref dc 0
vsn sn vref dc 0

* late reference
* This source takes back the fixture's iref until t_iref and lets it go over 100 ns, so the
* IP sees no reference current while the supply is already up.
bwait iref vdd i=10u*(temper+273.15)/300.15*(1-min(max((time-{t_iref})/1e-7,0),1))

.control
set num_threads=1

* supply ramp of 100 us, reference present throughout
foreach band 0 1
  alterparam range_hi = $band
  alterparam t_ramp = 100u
  alterparam t_iref = -1u
  reset
  save v(outp) v(outn)
  tran 1n 120u 0 20n uic
  write startup_ramp_{$band}.raw v(outp) v(outn)
  destroy all
end

* supply ramp of 1 us, reference 2 us after it
foreach band 0 1
  alterparam range_hi = $band
  alterparam t_ramp = 1u
  alterparam t_iref = 3u
  reset
  save v(outp) v(outn)
  tran 1n 23u 0 20n uic
  write startup_iref_{$band}.raw v(outp) v(outn)
  destroy all
end
.endc
