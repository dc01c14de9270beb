popbalun bias start-up from en
* the bias drives its real loads; the sink current is read through an ammeter in the bench

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 100n 0 100.2n {vdd})
* the search holds settle high for at least 400 ns after en
vsettle settle 0 {vdd}

xbias en vbn vbn vbp sink_meter ibias_cs ibias_bufp ibias_bufn ibias_det ibias_cmp gate_supply vdd 0 bias
vmeter sink_meter ibias_sink 0
xcore rfin xcg xcs ibias_sink vbias_cs gate_supply vdd 0 lna_core
xdac 0 0 0 0 0 vdd vbp ibias_cs vdd 0 trim_dac
xcsbias en settle ibias_cs xcs vbias_cs vbias_cs vbp vdd 0 cs_bias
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

.control
tran 0.5n 2u
let isink = i(vmeter)
meas tran final avg isink from=1.8u to=2u
let outside = abs(isink - final) gt 0.05*abs(final)
let late = time*outside
let settle = (vecmax(late) - 100n)*1e9
echo "settle_ns = $&settle"
.endc
.end
