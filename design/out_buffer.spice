.subckt out_buffer in out ibias vdd vss
* The follower is AC-coupled and its gate sits at vdd, so the CS drain's code-dependent DC level never
* reaches the output and the sink keeps its headroom at 1.62 V and -40 C.
* coupling, 2 pF in two units, bottom plates on the gate side to keep the core's drain light
xcca in gate sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xccb in gate sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* gate bias, 20 kohm, corner near 4 MHz
xrg vdd gate vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* follower, gm near 35 mS at 4 mA, so the pole with 1 pF is near 5 GHz and its noise stays small
xmf vdd gate out vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.22

* sink, 80 times the 50 uA input. L is 0.45 rather than 0.5 to lower its Vdsat, which keeps 0.1 V at
* outn's trough at code 63 with low resistors at ss_hot; a wider sink cost more noise for the same margin.
xms out ibias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.45 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.22
* diode for the 50 uA bias current, 1/80 of the sink at the same L
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bypass, 1.6 pF in two units; the bias current's noise would otherwise reach the output amplified 80
* times, and the second unit pays for the shorter sink's added noise
xcbypa ibias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbypb ibias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends out_buffer
