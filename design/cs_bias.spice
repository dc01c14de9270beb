.subckt cs_bias en settle ibias_cs xcs drive vbias vbp vdd vss

* REPLICA
* four of M2's 10 um fingers at its length, so M2 carries nine times the replica's current
xreplica ibias_cs vbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.18 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74

* LOOP CAPACITOR
* near 150 fF on the replica's drain, the loop's dominant pole, keeps the phase margin above 45 degrees at
* code 63, where the replica's gm and the unity-gain frequency are highest
xcloop ibias_cs vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7

* DRAIN LOW-PASS
* 50 kohm with 0.1 pF, near 5 ns, takes the tone on xcs down by 9. At 15 ns the core's path through
* M2's drain lagged, and the bit-4 decision at ss_cold kept a trial that the settled amplitudes reject.
* The resistor is drawn as two stripes of 25.5 um in series.
xrfilter xcs setpoint vss sky130_fd_pr__res_high_po w=0.35 l=51
xcfilter setpoint vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
* 1 uA through the filter resistor holds the replica's drain 45 to 70 mV below M2's. With the drains equal,
* M2 off and vbias at ground also satisfy the loop, and an amplifier offset of a few mV makes that state stable.
xoffset setpoint nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AMPLIFIER BIAS
* one unit of the bias's mirror, 10 uA
xpbias nbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
* near 0.1 V of overdrive, so the tail keeps its current with the inputs near 0.55 V
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
* same as xnbias, feeds the cascode bias
xncas vcasp nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
* W/L of 1 puts vcasp about 1.1 V below vdd, which leaves the top devices near 0.4 V
xpcas vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* same as xnbias, 10 uA
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
* weak inversion at 5 uA for a low Vgs, which sets the lowest input level. Each side is two units
* of W 5, drawn in the order plus, minus, minus, plus.
xinplus1 fold_plus ibias_cs tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16
xinplus2 fold_plus ibias_cs tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16
* same as xinplus
xinminus1 fold_minus setpoint tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16
xinminus2 fold_minus setpoint tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16

* FOLDED BRANCHES
* one unit each, 5 uA left for each folded branch
xtopplus fold_plus vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
* same as xtopplus
xtopminus fold_minus vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
* W/L 24 at 5 uA, near 0.1 V of overdrive
xcasplus mirror vcasp fold_plus vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* same as xcasplus
xcasminus drive vcasp fold_minus vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* Vgs near 0.6 V, close to the output's level, so both sides of the mirror sit at similar drain voltages
xmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16
* same as xmirror
xout drive mirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2 ad=0.725 as=1.45 pd=0.58 ps=6.16

* WAIT SWITCH
* During the search's wait the replica is a diode, so the DAC's current charges the gate network.
* About 1 kohm at 1.62 V, in series with Rb while the 10 pF charge
xwait ibias_cs settle vbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LATCH RELEASE
* With vbias high, M2 and the replica in triode and both drains near ground, the pair is off and the
* amplifier's output currents cancel, so the loop would hold there. Once the replica's drain falls far
* below its lowest regulated level, xsense lets release_gate rise and 3 uA pulls vbias down until the
* replica leaves triode. In regulation the switch is off and the amplifier sees no load.
* near 50 nA, so xsense holds release_gate low from a gate drive well under its threshold
xdetload release_gate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense release_gate ibias_cs vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswitch vbias release_gate release_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3 uA, near a third of xnbias
xrelease release_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* POWER-DOWN
xinv en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
* holds vbias at ground, so M2 draws nothing
xoff vbias en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cs_bias
