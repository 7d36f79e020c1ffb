corduo 5.25 GHz tone under a 2.44 GHz blocker, 5.2 GHz state, one blocker power

.include ../spice/corduo.sp
.include ../benches/fixture.sp

* blocker power, the model's 1 dB desensitisation at tt rounded to 0.5 dB
* The model gave -12.99 dBm in `signoff sim records/corduo_records.toml blocker_5g2 --corner tt --samples 0`.
* Each side carries half of the peak EMF of each tone, P = Vpeak^2 / (8 x 100 ohm).
.param blocker_dbm=-13 blocker_on=1
.param signal_dbm=-40
.param signal_side={0.5 * sqrt(0.8 * pow(10, signal_dbm / 10))}
.param blocker_side={blocker_on * 0.5 * sqrt(0.8 * pow(10, blocker_dbm / 10))}

* supply, reference and band
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vband band_drive 0 dc {vdd}
Venable enable_drive vdd 0

* small tone and blocker, the two sides in anti-phase
Vsource_p emf_p tone_p sin(0 {signal_side} 5.25e9 0 0 0)
Vblocker_p tone_p 0 sin(0 {blocker_side} 2.44e9 0 0 0)
Vsource_n emf_n tone_n sin(0 {signal_side} 5.25e9 0 0 180)
Vblocker_n tone_n 0 sin(0 {blocker_side} 2.44e9 0 0 180)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save emf_p emf_n out_p out_n xdut.gate_p xdut.source_p

* run with the blocker
* Steps of 6.2 ps keep 20 points in each period of the highest tone that the fit takes out, the
* 8.06 GHz product, as the 3.17 ps steps of the 2.4 GHz state's run do at 15.75 GHz.
* The post refuses a run whose last 20 ns still drift, so 50 ns leaves 30 ns for the tank and trap.
tran 6.2p 50n 0 6.2p
wrdata spot_blocked.txt v(emf_p) v(emf_n) v(out_p) v(out_n) v(xdut.gate_p) v(xdut.source_p)

* run without it
alterparam blocker_on=0
reset
tran 6.2p 50n 0 6.2p
wrdata spot_clear.txt v(emf_p) v(emf_n) v(out_p) v(out_n) v(xdut.gate_p) v(xdut.source_p)
.endc
.end
