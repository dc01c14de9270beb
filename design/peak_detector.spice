.subckt peak_detector in peak trough nbias pbias vdd vss

* POSITIVE PEAK
* 102 fF, large against the follower gate, so most of the swing reaches it
xcouplen in gaten sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Bias the gate from vdd: both instances then share exactly the same bias, and the hold sits high enough for the sink at 1.62 V.
* 41 kohm, high-pass near 5.6 ns, so a 40 mV step of the output dc level decays before the strobe
xbiasn gaten vdd vss sky130_fd_pr__res_high_po w=0.35 l=40
* W/L 6 keeps the 25 uA peak current near moderate inversion, area 6 um2 for Vth matching
xfollown vdd gaten holdn vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.60 pF: with the filter cap it sets the settling, 0.27 mV left 150 ns after a 20% step at ss_cold
xholdn vss holdn sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
* 5 uA, two units of the master, long for output resistance
xsinkn holdn nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58
* 26 kohm with 0.21 pF, 5.3 ns against the sawtooth on the hold
xfilterrn holdn peak vss sky130_fd_pr__res_high_po w=0.35 l=25
xfiltercn vss peak sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cwire_gaten gaten vss 2f

* NEGATIVE PEAK
* 206 fF, the pmos gate is larger, so it takes the larger share of the input load
xcouplep in gatep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 21 kohm, high-pass near 5.4 ns
xbiasp gatep vss vss sky130_fd_pr__res_high_po w=0.35 l=20
* Well tied to the source: no body effect, so the gain is near that of the nmos side and even orders cancel.
* area 10 um2 for matching, the pmos dominates the detector offset
xfollowp vss gatep holdp holdp sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.33 pF: the pmos current changes less per volt of hold, so it needs less capacitance than the nmos side for the same settling
xholdp vss holdp sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
* 5 uA, Vov near 0.2 V leaves 0.3 V of headroom under the hold at 1.62 V
xsourcep holdp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 45 kohm with 0.12 pF, 5.4 ns
xfilterrp holdp trough vss sky130_fd_pr__res_high_po w=0.35 l=44
xfiltercp vss trough sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
cwire_gatep gatep vss 2f

.ends peak_detector

.subckt detector_bias ibias pbias vdd vss

* NMOS MASTER
* four 2.5 uA units take the 10 uA input, Vov near 0.25 V for mirror accuracy
xmaster1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second unit
xmaster2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* third unit
xmaster3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fourth unit
xmaster4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_ibias ibias vss 2f

* PMOS MASTER
* two units, 5 uA into the pmos diode
xfeed pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58
* same device as each pmos source, so the sources carry 5 uA
xmasterp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends detector_bias

.subckt detector_average peakp troughp peakn troughn avgp avgn vss

* AVERAGE AND FILTER
* 121 kohm each: with the preamplifier gate the second filter pole; the pair carries 1 uA while the peak and trough levels differ by 0.24 V at ss_cold
xpeakp peakp avgp vss sky130_fd_pr__res_high_po w=0.35 l=120
* same as xpeakp
xtroughn troughn avgp vss sky130_fd_pr__res_high_po w=0.35 l=120
* same as xpeakp
xpeakn peakn avgn vss sky130_fd_pr__res_high_po w=0.35 l=120
* same as xpeakp
xtroughp troughp avgn vss sky130_fd_pr__res_high_po w=0.35 l=120

.ends detector_average
