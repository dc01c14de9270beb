.subckt trim_dac code0 code1 code2 code3 code4 code5 vbp out vdd vss
* BIT INVERSION
* the switches are PMOS, so each bit is inverted by a kit cell
xinv0 code0 vss vss vdd vdd code_b0 sky130_fd_sc_hd__inv_1
xinv1 code1 vss vss vdd vdd code_b1 sky130_fd_sc_hd__inv_1
xinv2 code2 vss vss vdd vdd code_b2 sky130_fd_sc_hd__inv_1
xinv3 code3 vss vss vdd vdd code_b3 sky130_fd_sc_hd__inv_1
xinv4 code4 vss vss vdd vdd code_b4 sky130_fd_sc_hd__inv_1
xinv5 code5 vss vss vdd vdd code_b5 sky130_fd_sc_hd__inv_1

* BINARY-WEIGHTED SOURCES
* LSB of W 4 and L 1 on the bias gate, 1/6 of a bias unit (near 1.6 uA). With the fixed 4 units the
* range is 0.43 to 1.55 times the current at code 32, because M2 at L 0.15 follows its current weakly.
xsrc0 tail0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc1 tail1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xsrc2 tail2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xsrc3 tail3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
xsrc4 tail4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.4 pd=4.64 ps=13.2
xsrc5 tail5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=32 ad=18.6 as=19.7 pd=9.28 ps=17.9

* SWITCHES
xsw0 out code_b0 tail0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1 out code_b1 tail1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 out code_b2 tail2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 out code_b3 tail3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw4 out code_b4 tail4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw5 out code_b5 tail5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

cwire_out out vss 30f
.ends trim_dac
