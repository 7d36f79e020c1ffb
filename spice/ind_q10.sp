* Lumped inductors, Q of 10

* The global parameter inductor_variant picks the model: 0 is the Q-10 fit of both
* band centres, 1 is the low-loss variant whose Q stays between 11 and 28 from
* 0.3 to 20 GHz, for the stability bench. Every value scales with the inductance.
.param inductor_variant=0

* Q-10 fit
* Rs and Rp give Q of exactly 10 at 2.44 and 5.25 GHz: Rs = L wa wb / (Q (wa + wb)),
* Rp = Q L (wa + wb). Below and above the bands Q falls, to 2.9 at 0.5 GHz and 3.7 at 20 GHz.
.param band_low=2.44e9 band_high=5.25e9 quality=10
.param series_per_henry={2 * 3.141592653589793 * band_low * band_high / (quality * (band_low + band_high))}
.param shunt_per_henry={2 * 3.141592653589793 * quality * (band_low + band_high)}

* low-loss fit
* A series Lx and Rx pair adds loss that rises with frequency, so Q stays flat. Fitted per nH
* by least squares of Q against the 10 to 30 window, with L held to within 2% from 2 to 6 GHz.
.param low_series_per_henry=1.371e7 low_extra_per_henry=0.1830 low_extra_r_per_henry=4.491e8 low_shunt_per_henry=1.4396e12

.subckt ind_q10 a b l=1n
* series loss
Lmain a x {l}
Rseries x y {inductor_variant == 1 ? low_series_per_henry * l : series_per_henry * l}
* frequency-rising loss of the low-loss variant, vanishing in the Q-10 fit
Lextra y b {inductor_variant == 1 ? low_extra_per_henry * l : 1e-18}
Rextra y b {inductor_variant == 1 ? low_extra_r_per_henry * l : 1e6}
* shunt loss
Rshunt a b {inductor_variant == 1 ? low_shunt_per_henry * l : shunt_per_henry * l}
.ends

* Centre-tapped tank inductor
* Two halves of self inductance l / (1 + k) coupled by k, so the differential inductance is l
* a side and the common-mode one l (1 - k) / (1 + k). The loss of each half is fitted at the
* differential inductance, since that is the mode that the tank tunes.
.subckt tank_q10 out_p tap out_n l=2.5n k=0.5
Lhalf_p out_p x_p {l / (1 + k)}
Lhalf_n x_n out_n {l / (1 + k)}
* wind both halves the same way round, so differential current aids
Kpair Lhalf_p Lhalf_n {k}
Rseries_p x_p y_p {inductor_variant == 1 ? low_series_per_henry * l : series_per_henry * l}
Rseries_n x_n y_n {inductor_variant == 1 ? low_series_per_henry * l : series_per_henry * l}
Lextra_p y_p tap {inductor_variant == 1 ? low_extra_per_henry * l : 1e-18}
Lextra_n y_n tap {inductor_variant == 1 ? low_extra_per_henry * l : 1e-18}
Rextra_p y_p tap {inductor_variant == 1 ? low_extra_r_per_henry * l : 1e6}
Rextra_n y_n tap {inductor_variant == 1 ? low_extra_r_per_henry * l : 1e6}
Rshunt_p out_p tap {inductor_variant == 1 ? low_shunt_per_henry * l : shunt_per_henry * l}
Rshunt_n out_n tap {inductor_variant == 1 ? low_shunt_per_henry * l : shunt_per_henry * l}
.ends

* Coupled pair of lumped inductors
* Two separate windings of self inductance l / (1 + k) coupled by k, so the differential
* inductance is l a side. The loss of each is fitted at the differential inductance.
.subckt pair_q10 a_p b_p a_n b_n l=8n k=0.5
Lhalf_p a_p x_p {l / (1 + k)}
Lhalf_n x_n a_n {l / (1 + k)}
* wind both the same way round, so differential current aids
Kpair Lhalf_p Lhalf_n {k}
Rseries_p x_p y_p {inductor_variant == 1 ? low_series_per_henry * l : series_per_henry * l}
Rseries_n y_n x_n {inductor_variant == 1 ? low_series_per_henry * l : series_per_henry * l}
Lextra_p y_p b_p {inductor_variant == 1 ? low_extra_per_henry * l : 1e-18}
Rextra_p y_p b_p {inductor_variant == 1 ? low_extra_r_per_henry * l : 1e6}
Lextra_n b_n y_n {inductor_variant == 1 ? low_extra_per_henry * l : 1e-18}
Rextra_n b_n y_n {inductor_variant == 1 ? low_extra_r_per_henry * l : 1e6}
Rshunt_p a_p b_p {inductor_variant == 1 ? low_shunt_per_henry * l : shunt_per_henry * l}
Rshunt_n a_n b_n {inductor_variant == 1 ? low_shunt_per_henry * l : shunt_per_henry * l}
.ends
