popbalun supply current with en low, whole circuit
* The current is averaged over a transient, because an operating point that fails to converge
* becomes a transient of its own without a word and can leave a latch in a state that draws current.
.include ../design/popbalun.spice

* SUPPLY AND ENABLE
vdd vdd 0 pwl(0 0 100n {vdd})
ven en 0 0

* CLOCK
* 10 MHz, 1 ns edges, through 50 ohm and the 200 fF pad
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 50
cclock clk 0 200f

* TONE
* -20 dBm available from 50 ohm at 300 MHz, through a 100 pF block and the pad
vtone tone_source 0 sin(0 63.2m 300meg)
rtone tone_source port 50
cblock port rfin 100p
cpad rfin 0 200f

xdut rfin outp outn clk en done vdd 0 popbalun
cloadp outp 0 1p
cloadn outn 0 1p

.control
save i(vdd) v(done)
tran 100p 1.1u 0 100p
* five clock periods, well after the supply ramp
meas tran supply_average avg i(vdd) from=600n to=1.1u
let supply = -1e6*supply_average
echo "supply_ua = $&supply"
.endc
.end
