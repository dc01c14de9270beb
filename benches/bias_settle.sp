popbalun bias block settling from en
* Each output drives a copy of the diode that takes it in the IP, with the capacitance on that node.

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 100n 0 100.2n {vdd})

xdut en vbn vbn vbp sink_meter ibias_cs ibias_bufp ibias_bufn ibias_det ibias_cmp gate_supply vdd 0 bias
vmeter sink_meter ibias_sink 0

* LOADS
* sink replica of the core with its degeneration, bypass and the gate of the sink M3
xsink_diode ibias_sink ibias_sink sink_source 0 sky130_fd_pr__nfet_01v8 w=8.18 l=0.35 ad=2.37 as=2.37 pd=16.94 ps=16.94
xsink_rdeg sink_source 0 0 sky130_fd_pr__res_high_po w=0.69 l=9.79
xsink_bypass ibias_sink 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
vrfin rfin 0 0.7
xsink_m3 rfin ibias_sink m3_source 0 sky130_fd_pr__nfet_01v8 w=180 l=0.35 nf=18 ad=26.1 as=29.0 pd=5.22 ps=25.8
xsink_m3deg m3_source 0 0 sky130_fd_pr__res_high_po w=5.73 l=2.82
* CS replica as a diode while settle is high, with the gate network behind Rb
xcs_diode ibias_cs ibias_cs 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.18 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74
rcs_gate ibias_cs cs_gate 1.3k
ccs_gate cs_gate 0 7p
* buffer sink diodes with their bypass
xbufp_diode ibias_bufp ibias_bufp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbufp ibias_bufp 0 1.6p
xbufn_diode ibias_bufn ibias_bufn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbufn ibias_bufn 0 1.6p
* detector and comparator masters
xdet_diode ibias_det ibias_det 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=1.16 as=2.32 pd=8.58 ps=16.58
xcmp_diode ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=1.16 as=2.32 pd=8.58 ps=16.58
* the core's gate feed, 3.7 kohm into its replica, with the gate bypass
rgate gate_supply gate_feed 3.7k
cgate gate_feed 0 5p

.control
tran 0.5n 2u
let isink = i(vmeter)
meas tran final avg isink from=1.8u to=2u
let outside = abs(isink - final) gt 0.02*abs(final)
let late = time*outside
let settle = (vecmax(late) - 100n)*1e9
let microamps = final*1e6
echo "settle_ns = $&settle"
echo "sink_ua = $&microamps"
.endc
.end
