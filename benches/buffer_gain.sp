popbalun output buffer gain at 1 GHz
* A 500 ohm source stands in for the core's drain, and 1 pF for the mixer input.

vdd vdd 0 {vdd}
vsource source 0 dc 1.2 ac 1
rsource source in 500
xdut in out ibias vdd 0 out_buffer
cload out 0 1p

* BIAS
* mirror units of W 24 and L 1 at 10 uA, five of them (50 uA) into the sink's diode, as in the bias block
iref reference 0 10u
xreference reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1
xsink ibias reference vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=5

.control
op
let supply = -i(vdd) * 1000
echo "supply_ma = $&supply"
ac dec 50 100meg 20g
let buffer = db(v(out) / v(in))
meas ac gain_db find buffer at=1g
meas ac source_gain_db find vdb(out) at=1g
let response = mag(v(out) / v(in))
let corner_level = response[0] / sqrt(2)
meas ac corner_hz when response = corner_level fall=last
let pole = corner_hz / 1e9
echo "pole_ghz = $&pole"
.endc
.end
