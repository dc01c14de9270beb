popbalun two-port stability at codes 0, 32 and 63
.include ../design/popbalun.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclock clk_pad 0 0
vstrobe strobe 0 0
vsettle settle 0 0

* CODE
* bit k of the parameter code, as a logic level
.param code=0
vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* PORTS
* input through the 100 pF block and the pad; outputs through 10 nF blocks so that the 50 ohm
* terminations leave the followers' bias alone
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock port1 rfin 100p
cpad rfin 0 200f
xdut rfin outp outn clk_pad clk en code0 code1 code2 code3 code4 code5 strobe decision settle vdd 0 popbalun_analog
cloadp outp 0 1p
cloadn outn 0 1p

* a guess near the regulated state of the CS bias loop, its only DC state since the latch release in
* cs_bias; it shortens the operating point's search and chooses no state
.nodeset v(xdut.vbias_cs)=0.7 v(xdut.ibias_cs)=0.9 v(xdut.xcs)=1.0

coutp outp port2 10n
coutn outn port3 10n
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
vport3 port3 0 dc 0 ac 0 portnum 3 z0 50

.control
set filetype=binary
set appendwrite
foreach code 0 32 63
  alterparam code = $code
  reset
  sp dec 20 10meg 10g
  write stability.raw S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
end
.endc
.end
