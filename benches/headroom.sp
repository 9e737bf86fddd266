* headroom: saturation margins at codes 0 and 15, both ranges, with 35 mV of differential input
.include leaves.sp
.include fixture.sp

.param code_lo=0 code_hi=0 range_hi=0 cload=4p
* 35 mV differential at the input, held
vsp sp vref dc 17.5m
vsn sn vref dc -17.5m

.control
set num_threads=1
let worst = 10
alterparam code_lo=0
alterparam code_hi=0
alterparam range_hi=0
reset
op
* A latched filter, which ngspice's transient fallback can return, has no margins to read.
if abs(v(outp) - 0.9) > 0.1 | abs(v(outn) - 0.9) > 0.1 | abs(v(xip.xp) - 0.9) > 0.1 | abs(v(xip.xn) - 0.9) > 0.1
  echo "X or Y is more than 0.1 V from vcm: latched operating point"
  let worst = -1
end
let m = abs(@m.xip.xg1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmt0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xota.xmt0.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmdp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmdp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmkn1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmkn1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmrn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xota.xmrn1a.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xcmfb.xmta0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xcmfb.xmta0.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xcmfb.xma1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xcmfb.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg3.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xip.xg3.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg3.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg3.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg3.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg3.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
echo "code 0 range 0: worst margin $&worst"
alterparam code_lo=0
alterparam code_hi=0
alterparam range_hi=1
reset
op
* A latched filter, which ngspice's transient fallback can return, has no margins to read.
if abs(v(outp) - 0.9) > 0.1 | abs(v(outn) - 0.9) > 0.1 | abs(v(xip.xp) - 0.9) > 0.1 | abs(v(xip.xn) - 0.9) > 0.1
  echo "X or Y is more than 0.1 V from vcm: latched operating point"
  let worst = -1
end
let m = abs(@m.xip.xg1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmt0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xota.xmt0.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmdp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmdp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmkn1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmkn1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmrn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xota.xmrn1a.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xcmfb.xmta0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xcmfb.xmta0.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xcmfb.xma1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xcmfb.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg3.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xip.xg3.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg3.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg3.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg3.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg3.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
echo "code 0 range 1: worst margin $&worst"
alterparam code_lo=15
alterparam code_hi=15
alterparam range_hi=0
reset
op
* A latched filter, which ngspice's transient fallback can return, has no margins to read.
if abs(v(outp) - 0.9) > 0.1 | abs(v(outn) - 0.9) > 0.1 | abs(v(xip.xp) - 0.9) > 0.1 | abs(v(xip.xn) - 0.9) > 0.1
  echo "X or Y is more than 0.1 V from vcm: latched operating point"
  let worst = -1
end
let m = abs(@m.xip.xg1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmt0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xota.xmt0.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmdp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmdp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmkn1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmkn1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmrn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xota.xmrn1a.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xcmfb.xmta0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xcmfb.xmta0.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xcmfb.xma1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xcmfb.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg3.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xip.xg3.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg3.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg3.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg3.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg3.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
echo "code 15 range 0: worst margin $&worst"
alterparam code_lo=15
alterparam code_hi=15
alterparam range_hi=1
reset
op
* A latched filter, which ngspice's transient fallback can return, has no margins to read.
if abs(v(outp) - 0.9) > 0.1 | abs(v(outn) - 0.9) > 0.1 | abs(v(xip.xp) - 0.9) > 0.1 | abs(v(xip.xn) - 0.9) > 0.1
  echo "X or Y is more than 0.1 V from vcm: latched operating point"
  let worst = -1
end
let m = abs(@m.xip.xg1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmt0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xota.xmt0.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmdp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmdp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmkn1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xota.xmkn1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xota.xmrn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xota.xmrn1a.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xcmfb.xmta0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg1.xcmfb.xmta0.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg1.xcmfb.xma1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xip.xg1.xcmfb.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg3.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xip.xg3.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg3.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xip.xg3.xota.xmun1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = min(worst, m)
let m = abs(@m.xip.xg3.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xip.xg3.xota.xmqn1a.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, m)
echo "code 15 range 1: worst margin $&worst"
let sat_margin_mv = worst * 1000
print sat_margin_mv
.endc
