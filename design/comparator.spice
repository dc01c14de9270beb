.subckt comparator inp inn strobe decision ibias vdd vss

* PREAMPLIFIER
* The continuous preamplifier keeps the StrongARM kickback off the filters and divides the StrongARM offset by its gain.
* takes the 10 uA input, W/L 2 for a low Vdsat under the pair at 1.62 V
xpremaster ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58
* same as xpremaster, 10 uA tail
xpretail pretail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58
* 80 um2 for a pair offset near 0.55 mV, in weak inversion at 5 uA for gm/Id near 25; 120 um2 left 3 mV of a
* 20% amplitude step unsettled at the strobe, through its gate and Miller capacitance on the averages
xpreinp preoutn inp pretail vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* same as xpreinp
xpreinn preoutp inn pretail vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* 60 kohm, gain near 6 with 0.3 V of drop, wide for matching
xloadp preoutp vdd vss sky130_fd_pr__res_high_po w=1.41 l=260
* same as xloadp
xloadn preoutn vdd vss sky130_fd_pr__res_high_po w=1.41 l=260

* INPUT PAIR AND TAIL
* switch only, strobe at vdd
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 um2, its offset is divided by the preamplifier gain
xinputp sidep preoutp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.16
* same as xinputp
xinputn siden preoutn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.16

* LATCH
* 4 um2 each, the latch adds little to the pair offset at this size
xlatchnp outx outy sidep vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xlatchnp
xlatchnn outy outx siden vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same size as the nmos latch, regeneration well inside the 50 ns evaluation
xlatchpp outx outy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xlatchpp
xlatchpn outy outx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PRECHARGE
* minimum size, the nodes reset within the 150 ns low phase
xprechargex outx strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xprechargex
xprechargey outy strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xprechargex
xprechargep sidep strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xprechargex
xprechargen siden strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* Buffer outx and outy with inverters: a NAND latch on them loads the side that must flip more, which gave 6.7 mV of hysteresis.
* minimum inverters, equal load on both sides
xsetinvn setx outx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice the nmos width for a balanced threshold
xsetinvp setx outx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xsetinvn
xresetinvn resety outy vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as xsetinvp
xresetinvp resety outy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nor latch, minimum nmos
xlatchsetn decisionb setx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as xlatchsetn
xlatchkeepbn decisionb decision vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stacked pmos, twice as wide to match the nmos pull-down
xlatchsetp holdmidb setx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xlatchsetp
xlatchkeepbp decisionb decision holdmidb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xlatchsetn
xlatchresetn decision resety vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as xlatchsetn
xlatchkeepn decision decisionb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as xlatchsetp
xlatchresetp holdmid resety vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xlatchsetp
xlatchkeepp decision decisionb holdmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator
