Matched 6 dB resistive pad at 290 K

* T pad for 50 ohm at a voltage ratio of 10^(6/20)
.param ratio = {pow(10, 0.3)}
.param series = {50 * (ratio - 1) / (ratio + 1)}
.param shunt = {100 * ratio / (ratio * ratio - 1)}
.temp 16.85

* source, pad and load
Vsource emf 0 dc 0 ac 1
Rsource emf in 50
Rseries1 in mid {series}
Rshunt mid 0 {shunt}
Rseries2 mid out {series}
* The load belongs to the next stage, so its noise is left out of the figure.
Rload out 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep loss
ac lin 11 1e8 6e9
wrdata pad_ac.txt v(out) v(in) v(emf)

* sweep output noise by source
noise v(out) Vsource lin 11 1e8 6e9 1
setplot noise1
wrdata pad_noise.txt onoise_spectrum onoise_rsource
.endc
.end
