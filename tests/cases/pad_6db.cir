* T pad with a loss of exactly 4 (6.02 dB) between 50 ohm ports
vsource source 0 dc 0 ac 1 sin(0 0.1 300e6)
rsource source in 50
rseries_in in mid {50/3}
rshunt mid 0 {200/3}
rseries_out mid out {50/3}

* The load is noiseless because a noise figure counts the source and the pad only.
rload out 0 50 noisy=0
