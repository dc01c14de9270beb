popbalun start-up and calibration, whole circuit
.include ../design/popbalun.spice

* SUPPLY AND ENABLE
* the supply ramps in 100 ns; en rises 200 ns later, between clock edges
vdd vdd 0 pwl(0 0 100n {vdd})
ven en 0 pwl(0 0 300n 0 301n {vdd})

* CLOCK
* 10 MHz, 1 ns edges, through 50 ohm and the 200 fF pad
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50
cclock clk 0 200f

* TONE
* -20 dBm available from 50 ohm at 300 MHz (63.2 mV open-circuit peak), through a 100 pF block and the pad
vtone tone_source 0 sin(0 63.2m 300meg)
rtone tone_source port 50
cblock port rfin 100p
cpad rfin 0 200f

xdut rfin outp outn clk en done vdd 0 popbalun
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(outp) v(outn) v(rfin) v(en) v(done) i(vdd) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5)
+ v(xdut.strobe) v(xdut.settle) v(xdut.xanalog.xcs) v(xdut.xanalog.vbias_cs) v(vdd)
tran 50p 2.6u 0 50p
set filetype=binary
write startup.raw
.endc
.end
