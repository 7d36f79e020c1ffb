Differential 10 dB pads above the circuit temperature

* T pad for 50 ohm at a voltage ratio of 10^(10/20)
.param ratio = {pow(10, 0.5)}
.param series = {50 * (ratio - 1) / (ratio + 1)}
.param shunt = {100 * ratio / (ratio * ratio - 1)}
.temp 27

* balun as in the bench fixture, noiseless
Vsource_p emf_p 0 dc 0 ac 0.5
Vsource_n emf_n 0 dc 0 ac 0.5 180
Rsource_p emf_p in_p 50 noisy=0
Rsource_n emf_n in_n 50 noisy=0

* one pad a side, 100 K above the circuit
* dtemp is relative to the circuit and behaves in .noise, unlike temp.
.subckt pad a b
R1 a mid {series} dtemp=100
R2 mid 0 {shunt} dtemp=100
R3 mid b {series} dtemp=100
.ends
Xpad_p in_p out_p pad
Xpad_n in_n out_n pad

* loads of the next stage, noiseless
Rload_p out_p 0 50 noisy=0
Rload_n out_n 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep once from each source, as the noise benches do
noise v(out_p, out_n) Vsource_p lin 41 2.36e9 2.52e9 1
setplot noise1
let source_resistance = 0*onoise_spectrum + @rsource_p[resistance]
wrdata noise_p.txt onoise_spectrum inoise_spectrum source_resistance
noise v(out_p, out_n) Vsource_n lin 41 2.36e9 2.52e9 1
setplot noise3
let source_resistance = 0*onoise_spectrum + @rsource_n[resistance]
wrdata noise_n.txt onoise_spectrum inoise_spectrum source_resistance
.endc
.end
