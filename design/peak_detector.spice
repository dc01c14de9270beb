.subckt peak_detector in peak trough nbias pbias vdd vss

* POSITIVE PEAK
* 0.8 pF: the follower's gate capacitance swells at each peak, so a small coupling capacitor compresses the peak;
* the input load stays near the gate's own capacitance, which is in series
xcouplen in gaten sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Bias the gate from vdd: both instances then share exactly the same bias, and the hold sits high enough for the sink at 1.62 V.
* 21 kohm, high-pass near 16 ns, so a 40 mV step of the output dc level decays well before the strobe
xbiasn gaten vdd vss sky130_fd_pr__res_high_po w=0.35 l=20
* In an isolated p-well (deep n-well) tied to the hold: no body effect, and the gate-to-body capacitance is bootstrapped.
* W/L 43 keeps the current pulses near weak inversion, where the hold follows the peak best; 24 um2 for Vth matching
xfollown vdd gaten holdn holdn sky130_fd_pr__nfet_01v8 w=32 l=0.75 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* 0.60 pF: with 2.5 uA, tau near 11 ns, and a droop near 14 mV a tone period
xholdn vss holdn sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
* 2.5 uA, the master unit's W/L at four times its area: the sink's current mismatch moves the hold by n*Ut*dI/I
xsinkn holdn nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 26 kohm with 0.21 pF, 5.3 ns against the sawtooth on the hold
xfilterrn holdn peak vss sky130_fd_pr__res_high_po w=0.35 l=25
xfiltercn vss peak sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* NEGATIVE PEAK
* 1.6 pF, the pmos gate is larger, so it needs the larger coupling capacitor
xcouplep in gatep sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* 10.5 kohm, high-pass near 16 ns
xbiasp gatep vss vss sky130_fd_pr__res_high_po w=0.35 l=10
* Well tied to the source: no body effect, so the gain is near that of the nmos side and even orders cancel.
* 36 um2: the pmos has the larger Vth mismatch per area, so it gets the larger device, at W/L 64
xfollowp vss gatep holdp holdp sky130_fd_pr__pfet_01v8 w=48 l=0.75 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
* 0.33 pF: with 2.5 uA the pmos side settles with tau near 6 ns and droops about 25 mV a tone period
xholdp vss holdp sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
* 2.5 uA, half the master's W/L; the hold near 0.8 V leaves it 0.8 V at 1.62 V
xsourcep holdp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 45 kohm with 0.12 pF, 5.4 ns
xfilterrp holdp trough vss sky130_fd_pr__res_high_po w=0.35 l=44
xfiltercp vss trough sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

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

* PMOS MASTER
* two units, 5 uA into the pmos diode
xfeed pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58
* each pmos source is this device at twice its length, so the sources carry 2.5 uA
xmasterp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends detector_bias

.subckt detector_average peakp troughp peakn troughn avgp avgn vss

* AVERAGE AND FILTER
* 61 kohm each: with the preamplifier's input the second filter pole, which sets the settling; the pair carries
* 1.5 uA while the peak and trough levels differ by 0.29 V at ss_hot
xpeakp peakp avgp vss sky130_fd_pr__res_high_po w=0.35 l=60
* same as xpeakp
xtroughn troughn avgp vss sky130_fd_pr__res_high_po w=0.35 l=60
* same as xpeakp
xpeakn peakn avgn vss sky130_fd_pr__res_high_po w=0.35 l=60
* same as xpeakp
xtroughp troughp avgn vss sky130_fd_pr__res_high_po w=0.35 l=60

.ends detector_average

.subckt detectors outp outn average_p average_n ibias vdd vss
xdetbias ibias pbias vdd vss detector_bias
xdetp outp peak_p trough_p ibias pbias vdd vss peak_detector
xdetn outn peak_n trough_n ibias pbias vdd vss peak_detector
xaverage peak_p trough_p peak_n trough_n average_p average_n vss detector_average
.ends detectors
