popbalun trim DAC output current over the 64 codes
* The output is held at the CS bias level and vbp comes from a PMOS diode at 10 uA, as in the bias block.

vdd vdd 0 {vdd}
vout out 0 0.6
iref reference 0 10u
xreference reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1
* CODE
* One DC sweep counts the codes; each bit source takes its bit of the count.
vcount count 0 0
bcode0 code0 0 v = {vdd} * (floor((v(count) + 0.25) / 1) - 2 * floor((v(count) + 0.25) / 2))
bcode1 code1 0 v = {vdd} * (floor((v(count) + 0.25) / 2) - 2 * floor((v(count) + 0.25) / 4))
bcode2 code2 0 v = {vdd} * (floor((v(count) + 0.25) / 4) - 2 * floor((v(count) + 0.25) / 8))
bcode3 code3 0 v = {vdd} * (floor((v(count) + 0.25) / 8) - 2 * floor((v(count) + 0.25) / 16))
bcode4 code4 0 v = {vdd} * (floor((v(count) + 0.25) / 16) - 2 * floor((v(count) + 0.25) / 32))
bcode5 code5 0 v = {vdd} * (floor((v(count) + 0.25) / 32) - 2 * floor((v(count) + 0.25) / 64))
xdut code0 code1 code2 code3 code4 code5 reference out vdd 0 trim_dac

.control
dc vcount 0 63 1
let current = i(vout)

* STEPS
* in units of the mean step from code 0 to code 63
let lsb = (current[63] - current[0]) / 63
let step = current[1,63] - current[0,62]
let step_min_lsb = vecmin(step) / lsb
let full_ua = current[63] * 1e6
let lsb_ua = lsb * 1e6
echo "full_scale_ua = $&full_ua"
echo "lsb_ua = $&lsb_ua"
echo "step_min_lsb = $&step_min_lsb"
.endc
.end
