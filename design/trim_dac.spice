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
* LSB of W 6 and L 1 on the bias gate, a quarter of a bias unit (2.5 uA). With the fixed two units the
* current runs from 0.2 to 1.78 times its value at code 32, so the CS gain moves by more than 20%
* both ways at every corner.
xsrc0 tail0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc1 tail1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xsrc2 tail2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xsrc3 tail3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xsrc4 tail4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=16 ad=13.92 as=15.66 pd=4.64 ps=17.22
xsrc5 tail5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=1 nf=32 ad=27.84 as=29.58 pd=9.28 ps=21.86

* SWITCHES
xsw0 out code_b0 tail0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1 out code_b1 tail1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 out code_b2 tail2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3 out code_b3 tail3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw4 out code_b4 tail4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw5 out code_b5 tail5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

cwire_out out vss 30f
.ends trim_dac
