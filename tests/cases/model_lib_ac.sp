corduo model from the shipped parameters: band-centre gains

* corner.spice holds the .lib line of one corner of model/corduo.lib, its supply and temperature
.include corner.spice
.include fixture.sp

* the model in place of the transistors
.subckt corduo rf_p rf_n out_p out_n band_sel enable iref vdd vss
Nmodel rf_p rf_n out_p out_n band_sel enable iref vdd vss corduo_model
.ends

* supply, reference, balun and band
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vsource_p emf_p 0 dc 0 ac 0.5
Vsource_n emf_n 0 dc 0 ac 0.5 180
Vband band_drive 0 dc 0
Venable enable_drive vdd 0

* read the run's temperature
Btemperature temperature 0 v=temper
Rtemperature temperature 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let temperature_c = v(temperature)
print supply temperature_c > conditions.txt
set supply_volts = "$&supply"
destroy
save out_p out_n rf_p rf_n emf_p emf_n
ac lin 241 1e9 7e9
wrdata model_low.txt v(out_p) v(out_n) v(rf_p) v(rf_n) v(emf_p) v(emf_n)
destroy
alter Vband dc = $supply_volts
ac lin 241 1e9 7e9
wrdata model_high.txt v(out_p) v(out_n) v(rf_p) v(rf_n) v(emf_p) v(emf_n)
.endc
.end
