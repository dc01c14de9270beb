.subckt popbalun_analog rfin outp outn clk_pad clk en code0 code1 code2 code3 code4 code5 strobe decision settle vdd vss
xbias en vbn vbn vbp ibias_sink ibias_cs ibias_bufp ibias_bufn ibias_det ibias_cmp gate_supply vdd vss bias
xcore rfin xcg xcs ibias_sink vbias_cs gate_supply vdd vss lna_core
xdac code0 code1 code2 code3 code4 code5 vbp ibias_cs vdd vss trim_dac
xcsbias en settle ibias_cs xcs vbias_cs vbias_cs vbp vdd vss cs_bias

* OUTPUTS
xbufp xcg outp ibias_bufp vdd vss out_buffer
xbufn xcs outn ibias_bufn vdd vss out_buffer

* AMPLITUDE COMPARISON
xdetectors outp outn average_p average_n ibias_det vdd vss detectors
xcmp average_p average_n strobe decision ibias_cmp vdd vss comparator

xclock clk_pad clk vdd vss clock_buffer
.ends popbalun_analog

.subckt popbalun rfin outp outn clk en done vdd vss
xanalog rfin outp outn clk clk_buffered en code0 code1 code2 code3 code4 code5 strobe decision settle vdd vss popbalun_analog
xlogic clk_buffered en decision code0 code1 code2 code3 code4 code5 done strobe settle vdd vss sar_logic
.ends popbalun

.subckt sar_logic clk en decision code0 code1 code2 code3 code4 code5 done strobe settle vdd vss

* LOGIC INPUTS
asar_in [%vd(clk vss) %vd(en vss) %vd(decision vss)] [clk_d en_d decision_d] sar_logic_in
.model sar_logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p

* SEARCH
asar [clk_d en_d decision_d] [code5_d code4_d code3_d code2_d code1_d code0_d done_d compare_d settle_d] sar_logic_search
.model sar_logic_search d_cosim simulation="$ROOT/build/sar/sar_cosim.so" delay=100p

* LOGIC OUTPUTS
asar_out [code5_d code4_d code3_d code2_d code1_d code0_d done_d compare_d settle_d]
+ [%vd(code5_l vss) %vd(code4_l vss) %vd(code3_l vss) %vd(code2_l vss) %vd(code1_l vss)
+ %vd(code0_l vss) %vd(done_l vss) %vd(compare_l vss) %vd(settle_l vss)] sar_logic_out
.model sar_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* DRIVE FOR THE DAC, THE CS BIAS AND DONE
xbuf5 code5_l vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xbuf4 code4_l vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf3 code3_l vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf2 code2_l vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf1 code1_l vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf0 code0_l vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbufdone done_l vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbufsettle settle_l vss vss vdd vdd settle sky130_fd_sc_hd__buf_2

* COMPARATOR STROBE
* The gate latch is transparent while clk is high, so compare, which changes
* just after a rising edge, is held through the falling edge and no runt pulse
* can reach the comparator.
xclkinv clk vss vss vdd vdd clk_n sky130_fd_sc_hd__clkinv_2
xclkgate clk_n compare_l vss vss vdd vdd strobe sky130_fd_sc_hd__dlclkp_1
.ends
