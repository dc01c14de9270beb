popbalun headroom with the -20 dBm tone, codes 0 and 63
* Each margin is the least drain-source voltage during 30 tone periods, after the couplings settle,
* less the device's Vdsat at its operating point. Device paths are the schematic's, so this bench
* runs on the schematic only.
.include ../design/popbalun.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vclock clk_pad 0 0
vstrobe strobe 0 0
vsettle settle 0 0

* CODE
.param code=0
vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* TONE
* -20 dBm available from 50 ohm at 300 MHz, through the 100 pF block and the pad
vtone tone_source 0 sin(0 63.2m 300meg)
rtone tone_source port 50
cblock port rfin 100p
cpad rfin 0 200f

xdut rfin outp outn clk_pad clk en code0 code1 code2 code3 code4 code5 strobe decision settle vdd 0 popbalun_analog
cloadp outp 0 1p
cloadn outn 0 1p

* a guess near the regulated state of the CS bias loop, its only DC state since the latch release in
* cs_bias; it shortens the operating point's search and chooses no state
.nodeset v(xdut.vbias_cs)=0.7 v(xdut.ibias_cs)=0.9 v(xdut.xcs)=1.0

.control
save outn outp rfin vdd xdut.xcg xdut.xcore.xcg.source3 xdut.xcs
save xdut.ibias_cs xdut.vbias_cs xdut.xcsbias.tail xdut.xcsbias.fold_plus xdut.xcsbias.fold_minus xdut.xcsbias.mirror
foreach code 0 63
  alterparam code = $code
  reset
  op
  let vdsat = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  set vdsat_m1 = "$&vdsat"
  let vdsat = @m.xdut.xcore.xcg.xm3.msky130_fd_pr__nfet_01v8[vdsat]
  set vdsat_m3 = "$&vdsat"
  let vdsat = @m.xdut.xcore.xcs.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  set vdsat_m2 = "$&vdsat"
  let vdsat = @m.xdut.xbufp.xmf.msky130_fd_pr__nfet_01v8[vdsat]
  set vdsat_follower_p = "$&vdsat"
  let vdsat = @m.xdut.xbufn.xmf.msky130_fd_pr__nfet_01v8[vdsat]
  set vdsat_follower_n = "$&vdsat"
  let vdsat = @m.xdut.xbufp.xms.msky130_fd_pr__nfet_01v8[vdsat]
  set vdsat_sink_p = "$&vdsat"
  let vdsat = @m.xdut.xbufn.xms.msky130_fd_pr__nfet_01v8[vdsat]
  set vdsat_sink_n = "$&vdsat"
  let vdsat = @m.xdut.xcsbias.xreplica.msky130_fd_pr__nfet_01v8[vdsat]
  set vdsat_replica = "$&vdsat"
  let vdsat = @m.xdut.xcsbias.xtail.msky130_fd_pr__nfet_01v8[vdsat]
  set vdsat_tail = "$&vdsat"
  * the input pair's first unit on each side, the same as the second
  let vdsat = @m.xdut.xcsbias.xinplus1.msky130_fd_pr__nfet_01v8[vdsat]
  set vdsat_input_plus = "$&vdsat"
  let vdsat = @m.xdut.xcsbias.xinminus1.msky130_fd_pr__nfet_01v8[vdsat]
  set vdsat_input_minus = "$&vdsat"
  let vdsat = abs(@m.xdut.xcsbias.xtopplus.msky130_fd_pr__pfet_01v8[vdsat])
  set vdsat_top_plus = "$&vdsat"
  let vdsat = abs(@m.xdut.xcsbias.xtopminus.msky130_fd_pr__pfet_01v8[vdsat])
  set vdsat_top_minus = "$&vdsat"
  let vdsat = abs(@m.xdut.xcsbias.xcasplus.msky130_fd_pr__pfet_01v8[vdsat])
  set vdsat_cascode_plus = "$&vdsat"
  let vdsat = abs(@m.xdut.xcsbias.xcasminus.msky130_fd_pr__pfet_01v8[vdsat])
  set vdsat_cascode_minus = "$&vdsat"
  let vdsat = @m.xdut.xcsbias.xout.msky130_fd_pr__nfet_01v8[vdsat]
  set vdsat_output = "$&vdsat"
  tran 20p 200n 0 20p
  let margin = v(xdut.xcg) - v(rfin) - $vdsat_m1
  meas tran margin_m1_code$code min margin from=100n to=200n
  let margin = v(rfin) - v(xdut.xcore.xcg.source3) - $vdsat_m3
  meas tran margin_m3_code$code min margin from=100n to=200n
  let margin = v(xdut.xcs) - $vdsat_m2
  meas tran margin_m2_code$code min margin from=100n to=200n
  let margin = v(vdd) - v(outp) - $vdsat_follower_p
  meas tran margin_follower_p_code$code min margin from=100n to=200n
  let margin = v(vdd) - v(outn) - $vdsat_follower_n
  meas tran margin_follower_n_code$code min margin from=100n to=200n
  let margin = v(outp) - $vdsat_sink_p
  meas tran margin_sink_p_code$code min margin from=100n to=200n
  let margin = v(outn) - $vdsat_sink_n
  meas tran margin_sink_n_code$code min margin from=100n to=200n

  * CS BIAS AMPLIFIER AND REPLICA
  let margin = v(xdut.ibias_cs) - $vdsat_replica
  meas tran margin_replica_code$code min margin from=100n to=200n
  let margin = v(xdut.xcsbias.tail) - $vdsat_tail
  meas tran margin_tail_code$code min margin from=100n to=200n
  let margin = v(xdut.xcsbias.fold_plus) - v(xdut.xcsbias.tail) - $vdsat_input_plus
  meas tran margin_input_plus_code$code min margin from=100n to=200n
  let margin = v(xdut.xcsbias.fold_minus) - v(xdut.xcsbias.tail) - $vdsat_input_minus
  meas tran margin_input_minus_code$code min margin from=100n to=200n
  let margin = v(vdd) - v(xdut.xcsbias.fold_plus) - $vdsat_top_plus
  meas tran margin_top_plus_code$code min margin from=100n to=200n
  let margin = v(vdd) - v(xdut.xcsbias.fold_minus) - $vdsat_top_minus
  meas tran margin_top_minus_code$code min margin from=100n to=200n
  let margin = v(xdut.xcsbias.fold_plus) - v(xdut.xcsbias.mirror) - $vdsat_cascode_plus
  meas tran margin_cascode_plus_code$code min margin from=100n to=200n
  let margin = v(xdut.xcsbias.fold_minus) - v(xdut.vbias_cs) - $vdsat_cascode_minus
  meas tran margin_cascode_minus_code$code min margin from=100n to=200n
  let margin = v(xdut.vbias_cs) - $vdsat_output
  meas tran margin_output_code$code min margin from=100n to=200n
end
.endc
.end
