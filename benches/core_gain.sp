popbalun core differential gain at 1 GHz
* 50 ohm source through the 100 pF block and the 200 fF pad, as in the trim bench

vdd vdd 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source port 50
cblock port rfin 100p
cpad rfin 0 200f
xdut rfin xcg xcs ibias_sink vbias_cs vdd vdd 0 lna_core

* BUFFER INPUTS
* as in design/out_buffer.spice, top plates on the drain
xcouple_pa xcg gate_p sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcouple_pb xcg gate_p sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xgate_p vdd gate_p 0 sky130_fd_pr__res_high_po w=0.35 l=20.5
xcouple_na xcs gate_n sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcouple_nb xcs gate_n sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xgate_n vdd gate_n 0 sky130_fd_pr__res_high_po w=0.35 l=20.5

* BIAS
* The reference current stands in for the constant-gm bias of the IP. The mirror has its units
* of W 24 and L 1 at 10 uA: 5 units (50 uA) to the sink replica, and to the CS diode the fixed
* two units (20 uA) with the 8 units that the DAC gives at code 32 (80 uA).
iref reference 0 10u
xreference reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1
xsink ibias_sink reference vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=5
xcs_fixed vbias_cs reference vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=2
xcs_code vbias_cs reference vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=1 nf=8
* The IP holds its replica's drain at M2's drain. This diode of four of M2's fingers sits at
* Vds = Vgs instead, so M2 carries a little more than nine times its current here.
xcs_diode vbias_cs vbias_cs 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.18 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74

.control
op
ac lin 1 1g 1g
let gain = db((v(xcg) - v(xcs)) / v(rfin))
echo "gain_db = $&gain"
.endc
.end
