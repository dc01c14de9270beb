popbalun detector offset with equal tones
* Antiphase 300 MHz tones of equal amplitude reach both inputs through 40 ohm into 1 pF, as the
* outputs of the IP drive them. With no mismatch the two averages differ only by the drawn asymmetry.

vdd vdd 0 {vdd}
iref vdd ibias 10u
vtone_p source_p 0 dc 0 sin(0.8 0.17 300meg 0 0 0)
vtone_n source_n 0 dc 0 sin(0.8 0.17 300meg 0 0 180)
rsource_p source_p outp 40
rsource_n source_n outn 40
cload_p outp 0 1p
cload_n outn 0 1p
xdut outp outn average_p average_n ibias vdd 0 detectors

* PREAMPLIFIER INPUT
* estimate of the comparator's input pair at 5 uA in weak inversion
cinput_p average_p 0 0.2p
cinput_n average_n 0 0.2p

.control
set num_threads=1
save average_p average_n
tran 20p 600n
* ten tone periods at the end, after the detectors have settled
meas tran level_p avg v(average_p) from=566.667n to=600n
meas tran level_n avg v(average_n) from=566.667n to=600n
let offset = 1000 * abs(level_p - level_n)
echo "offset_mv = $&offset"
.endc
.end
