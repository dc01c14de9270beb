popbalun CS bias recovery from the latched state at codes 0, 32 and 63
* The transient starts from vbias at 1 V with both drains at ground, near the latched state that a
* supply dip left before cs_bias had its latch release, and M2's current must return within 2% of its
* regulated value, taken from the operating point.

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsettle settle 0 0

* CODE
.param code=0
vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* FRONT END
xbias en vbn vbn vbp ibias_sink ibias_cs ibias_bufp ibias_bufn ibias_det ibias_cmp gate_supply vdd 0 bias
xcore rfin xcg xcs ibias_sink vbias gate_supply vdd 0 lna_core
xdac code0 code1 code2 code3 code4 code5 vbp ibias_cs vdd 0 trim_dac
xcsbias en settle ibias_cs xcs vbias vbias vbp vdd 0 cs_bias
xbufp xcg outp ibias_bufp vdd 0 out_buffer
xbufn xcs outn ibias_bufn vdd 0 out_buffer
clp outp 0 1p
cln outn 0 1p

* detector and comparator bias outputs into diodes of their size
xdet ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58

* input as the bench source leaves it: 50 ohm, DC block, pad
rsource source 0 50
cblock source rfin 100p
cpad rfin 0 200f

* LATCHED STATE
* without uic, so the transient starts from the operating point with these nodes held
.ic v(vbias)=1 v(xcs)=0 v(ibias_cs)=0

.control
save xcs vdd
foreach code 0 32 63
  alterparam code = $code
  reset
  op
  let drop = v(vdd) - v(xcs)
  set drop_regulated = "$&drop"
  destroy all
  tran 1n 3u
  let drop = v(vdd) - v(xcs)
  let outside = abs(drop - $drop_regulated) gt 0.02*$drop_regulated
  let late = time*outside
  let recover = vecmax(late)*1e9
  echo "recover_ns = $&recover"
  destroy all
end
.endc
.end
