popbalun bias loop gain
* The reference copy closes its loop and sets the operating point. The copy under test has its loop
* broken at the gate of Mb, driven at that same DC level with the AC stimulus.

vdd vdd 0 {vdd}
ven en 0 {vdd}

xref en vbn_ref vbn_ref vbp_ref s1 c1 bp1 bn1 dt1 cm1 gs1 vdd 0 bias
xopen en vbn_open gate_b vbp_open s2 c2 bp2 bn2 dt2 cm2 gs2 vdd 0 bias
vgate gate_b 0 dc 0.6 ac 1

* outputs into diodes of the loads' size, the same for both copies
xs1 s1 s1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc1 c1 c1 0 0 sky130_fd_pr__nfet_01v8 w=42 l=0.18 nf=3 ad=8.12 as=8.12 pd=15.16 ps=15.16
xbp1 bp1 bp1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1 bn1 bn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdt1 dt1 dt1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm1 cm1 cm1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58
xs2 s2 s2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc2 c2 c2 0 0 sky130_fd_pr__nfet_01v8 w=42 l=0.18 nf=3 ad=8.12 as=8.12 pd=15.16 ps=15.16
xbp2 bp2 bp2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn2 bn2 bn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdt2 dt2 dt2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm2 cm2 cm2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58

.control
op
let vop = v(vbn_ref)
alter vgate dc = vop
op
let offset = 1e3*abs(v(vbn_open) - v(vbn_ref))
echo "operating_point_error_mv = $&offset"
ac dec 20 1k 10g
let loop = db(v(vbn_open))
let largest = vecmax(loop)
echo "gain_db = $&largest"
.endc
.end
