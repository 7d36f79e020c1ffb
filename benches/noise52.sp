corduo noise figure, 5.2 GHz state

.include ../spice/corduo.sp
.include fixture.sp

* supply, reference, balun and band
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vsource_p emf_p 0 dc 0 ac 0.5
Vsource_n emf_n 0 dc 0 ac 0.5 180
Vband band_drive 0 dc {vdd}
Venable enable_drive vdd 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* sweep the band once from each source
* Each run gives the gain from its own source, from which the post adds the source's noise.
* Every noise command makes a spectrum plot and a totals plot, so the spectra are noise1 and noise3.
noise v(out_p, out_n) Vsource_p lin 41 5.05e9 5.45e9 1
setplot noise1
let source_resistance = 0*onoise_spectrum + @rsource_p[resistance]
wrdata noise_p.txt onoise_spectrum inoise_spectrum source_resistance
noise v(out_p, out_n) Vsource_n lin 41 5.05e9 5.45e9 1
setplot noise3
let source_resistance = 0*onoise_spectrum + @rsource_n[resistance]
wrdata noise_n.txt onoise_spectrum inoise_spectrum source_resistance
.endc
.end
