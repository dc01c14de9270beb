.subckt clock_buffer pad clk vdd vss
* small first stage to keep the pad load near 5 fF
xinv1 pad vss vss vdd vdd clk_b sky130_fd_sc_hd__clkinv_2
* drives the logic's bridge and the comparator's clock gate
xinv2 clk_b vss vss vdd vdd clk sky130_fd_sc_hd__clkinv_4
cwire_clk clk vss 20f
.ends clock_buffer
