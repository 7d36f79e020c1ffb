* Bench fixture

* band select through 50 ohm
Rband band_drive band_sel 50

* bench balun
* Each side is 50 ohm held at 290 K, the source temperature of the noise figure.
Rsource_p emf_p rf_p 50 temp=16.85
Rsource_n emf_n rf_n 50 temp=16.85

* mixer inputs
* The 2 kohm is noiseless, because its noise belongs to the mixer's own figure.
Cmixer_p out_p vdd 150f
Cmixer_n out_n vdd 150f
Rmixer_p out_p vdd 2k noisy=0
Rmixer_n out_n vdd 2k noisy=0

Xdut rf_p rf_n out_p out_n band_sel iref vdd 0 corduo
