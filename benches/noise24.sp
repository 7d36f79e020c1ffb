corduo noise figure, 2.4 GHz state

.include ../spice/corduo.sp
.include fixture.sp

* supply, reference, balun and band
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vsource_p emf_p 0 dc 0 ac 0.5
Vsource_n emf_n 0 dc 0 ac 0.5 180
Vband band_drive 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* sweep the band and its edges
noise v(out_p, out_n) Vsource_p lin 41 2.36e9 2.52e9 1
setplot noise1
wrdata noise.txt onoise_spectrum onoise_rsource_p onoise_rsource_n
.endc
.end
