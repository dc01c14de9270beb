popbalun two-tone IIP3 at 1 GHz, code 32
.include ../design/popbalun.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclock clk_pad 0 0
vstrobe strobe 0 0
vsettle settle 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}

* TONES
* -30 dBm available from 50 ohm each (20 mV open-circuit peak), 1 GHz and 1.01 GHz
vtone1 tone_source mid sin(0 20m 1g)
vtone2 mid 0 sin(0 20m 1.01g)
rtone tone_source port 50
cblock port rfin 100p
cpad rfin 0 200f

xdut rfin outp outn clk_pad clk en code0 code1 code2 code3 code4 code5 strobe decision settle vdd 0 popbalun_analog
cloadp outp 0 1p
cloadn outn 0 1p

* a guess near the regulated state of the CS bias loop, its only DC state since the latch release in
* cs_bias; it shortens the operating point's search and chooses no state
.nodeset v(xdut.vbias_cs)=0.7 v(xdut.ibias_cs)=0.9 v(xdut.xcs)=1.0

.control
save v(outp) v(outn)
tran 10p 400n 0 10p
set filetype=binary
write iip3.raw
.endc
.end
