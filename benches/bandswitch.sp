corduo whole circuit through both band states

.include ../spice/corduo.sp
.include fixture.sp

* solve with KLU
* KLU took 11% to 53% off the transient benches' runs at ss_hot with the same figures to three
* digits or better. The noise benches keep the default solver, because KLU breaks .noise.
* The transient solves to a relative tolerance of 1e-3 rather than the configuration's 1e-4. On
* wake24 at ss_cold that took 18% off the CPU time, with the wake time 98.83 ns against 98.84 ns.
.options klu reltol=1e-3

* ramp the supply and reference
Vdd vdd 0 pwl(0 0 10n {vdd})
Iref vdd iref pwl(0 0 10n 100u)

* two tones at -40 dBm each, 100 ohm differential
* Each side carries half of the 8.944 mV peak EMF of each tone, the two sides in anti-phase.
Vsource_p emf_p tone_p sin(0 4.472m 2.44e9 0 0 0)
Vtone_p tone_p 0 sin(0 4.472m 5.25e9 0 0 0)
Vsource_n emf_n tone_n sin(0 4.472m 2.44e9 0 0 180)
Vtone_n tone_n 0 sin(0 4.472m 5.25e9 0 0 180)

* select 2.4 GHz, 5.2 GHz at 220 ns, and 2.4 GHz again at 440 ns
* Each state lasts 220 ns, so that a settling time of up to 200 ns is seen before a settled last
* 20 ns to fit.
Vband band_drive 0 pwl(0 0 220n 0 220.1n {vdd} 440n {vdd} 440.1n 0)
Venable enable_drive vdd 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save emf_p emf_n out_p out_n
* Steps of 9.5 ps keep 20 points in each period of the upper tone, as the fit needs.
tran 9.5p 660n 0 9.5p
wrdata tones.txt v(emf_p) v(emf_n) v(out_p) v(out_n)
.endc
.end
