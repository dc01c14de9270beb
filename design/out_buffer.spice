.subckt out_buffer in out ibias vdd vss
* The follower is AC-coupled and its gate sits at vdd, so the CS drain's code-dependent DC level never
* reaches the output and the sink keeps its headroom at 1.62 V and -40 C.
* coupling, 2 pF, bottom plate on the gate side to keep the core's drain light
xcc gate in sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* gate bias, 20 kohm, corner near 4 MHz
xrg vdd gate vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* follower, gm near 27 mS at 3 mA, so the pole with 1 pF is near 4 GHz
xmf vdd gate out vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.9 pd=3.48 ps=24.1

* sink, 60 times the bias unit, L 0.5 for ro
xms out ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.9 pd=3.48 ps=24.1
* diode for the 50 uA bias current, 1/60 of the sink
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_gate gate vss 10f
cwire_out out vss 30f
.ends out_buffer
