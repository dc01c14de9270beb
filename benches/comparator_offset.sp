popbalun comparator input offset
* Strobes as the search gives them, high 50 ns in every 200 ns. The decision after the second strobe is
* read, and the input difference that flips it is bisected.

vdd vdd 0 {vdd}
iref vdd ibias 10u
vinp inp 0 dc 0.9
vinn inn 0 dc 0.9
vstrobe strobe 0 pulse(0 {vdd} 150n 0.2n 0.2n 50n 200n)
xdut inp inn strobe decision ibias vdd 0 comparator
cdecision decision 0 5f

.control
set num_threads=1
save decision vdd
let vcm = 0.9
let low = -0.004
let high = 0.004
repeat 8
  let middle = (low + high) / 2
  alter vinp dc = vcm + middle / 2
  alter vinn dc = vcm - middle / 2
  tran 40p 395n
  meas tran level find v(decision) at=395n
  meas tran supply find v(vdd) at=395n
  if level > 0.5 * supply
    let high = middle
  else
    let low = middle
  end
  destroy all
end
let offset = 1000 * abs(low + high) / 2
echo "offset_mv = $&offset"
.endc
.end
