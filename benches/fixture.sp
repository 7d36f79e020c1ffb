* Bench fixture

* band select and enable through 50 ohm
Rband band_drive band_sel 50
Renable enable_drive enable 50

* bench balun
* The 50 ohm of each side is noiseless. ngspice puts a resistor given temp=T at T + 300.15 K in
* .noise, so the noise post adds the source's 290 K part from the gain instead.
Rsource_p emf_p rf_p 50 noisy=0
Rsource_n emf_n rf_n 50 noisy=0

* mixer inputs
* The 2 kohm is noiseless, because its noise belongs to the mixer's own figure.
Cmixer_p out_p vdd 150f
Cmixer_n out_n vdd 150f
Rmixer_p out_p vdd 2k noisy=0
Rmixer_n out_n vdd 2k noisy=0

Xdut rf_p rf_n out_p out_n band_sel enable iref vdd 0 corduo
