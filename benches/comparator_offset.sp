popbalun comparator input offset
* Strobes as the search gives them, high 50 ns in every 200 ns, with both inputs near the level of the
* detectors' averages (0.63 vdd). The decision after the second strobe is read, and the input
* difference that flips it is bisected.

vdd vdd 0 {vdd}
iref vdd ibias 10u
vinp inp 0 dc {0.63 * vdd}
vinn inn 0 dc {0.63 * vdd}
vstrobe strobe 0 pulse(0 {vdd} 150n 0.2n 0.2n 50n 200n)
xdut inp inn strobe decision ibias vdd 0 comparator
cdecision decision 0 5f

.control
set num_threads=1
op
let common = 0.63 * v(vdd)
set common = "$&common"
destroy all
save decision vdd
set low = -0.004
set high = 0.004
repeat 8
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vinp dc = $common + $middle / 2
  alter vinn dc = $common - $middle / 2
  tran 40p 395n
  meas tran level find v(decision) at=395n
  meas tran supply find v(vdd) at=395n
  if level > 0.5 * supply
    set high = "$middle"
  else
    set low = "$middle"
  end
  destroy all
end
let offset = 1000 * abs($low + $high) / 2
echo "offset_mv = $&offset"
.endc
.end
