popbalun CS bias drain tracking
* xcs stands for M2's drain, held by a source over its range. The replica takes the fixed units and
* the code-32 DAC current, 100 uA from a PMOS mirror, and the amplifier holds its drain near xcs.

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsettle settle 0 0
vxcs xcs 0 1.2

xdut en settle ibias_cs xcs vbias_cs vbias_cs vbp vdd 0 cs_bias

* BIAS
iref vbp 0 10u
xreference vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
xsupply ibias_cs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=20 ad=34.8 as=38.28 pd=5.8 ps=30.38

* M2's gate network behind Rb
rgate vbias_cs cs_gate 1.3k
cgate cs_gate 0 7p

.control
dc vxcs 0.6 1.5 0.05
let error = 1000*(v(xcs) - v(ibias_cs))
let least = vecmin(error)
let most = vecmax(error)
let spread = most - least
echo "error_min_mv = $&least"
echo "error_max_mv = $&most"
echo "spread_mv = $&spread"
.endc
.end
