corduo wake-up and off-state gain on the transistors, 2.4 GHz state

.include header.spice
.include cells.spice
.include corduo.sp
.include fixture.sp
* KLU halves the run at ss_hot (143 s against 285 s) and gives the same wake time to 0.01 ns.
* The transient solves to a relative tolerance of 1e-3, as the transient benches do.
.options reltol=1e-3 klu

* supply, reference and band
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vband band_drive 0 dc 0

* one tone at -40 dBm, 100 ohm differential
* Each side carries half of the 8.944 mV peak EMF, the two sides in anti-phase. The
* AC magnitudes give the off-state gain from the same sources.
Vsource_p emf_p 0 dc 0 ac 0.5 sin(0 4.472m 2.44e9 0 0 0)
Vsource_n emf_n 0 dc 0 ac 0.5 180 sin(0 4.472m 2.44e9 0 0 180)

* enable low, rising at 0 within 100 ps
Venable enable_drive 0 pwl(0 0 0.1n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating points with enable low, in each band state
* A failed operating point falls back to a transient one, which the bench finds in the log.
op
let supply = v(vdd)
set supply_volts = "$&supply"
let vg1 = v(xdut.vg1)
let vcas = v(xdut.vcas)
let supply_current = -i(Vdd)
print vg1 vcas supply_current > off_op_low.txt
destroy
alter Vband dc = $supply_volts
op
let vg1 = v(xdut.vg1)
let vcas = v(xdut.vcas)
let supply_current = -i(Vdd)
print vg1 vcas supply_current > off_op_high.txt
destroy

* gains with enable low, in each band state
save out_p out_n emf_p emf_n
ac lin 241 1e9 7e9
wrdata off_high.txt v(out_p) v(out_n) v(emf_p) v(emf_n)
destroy
alter Vband dc = 0
ac lin 241 1e9 7e9
wrdata off_low.txt v(out_p) v(out_n) v(emf_p) v(emf_n)
destroy

* wake-up into the 2.4 GHz state from the enable-low operating point
* Steps of 20 ps keep 20 points in each period of the tone, as the fit needs. The run
* leaves a settled 20 ns after wake-ups of up to 130 ns, and a longer one fails the bench.
tran 20p 150n 0 20p
wrdata wake.txt v(emf_p) v(emf_n) v(out_p) v(out_n)
.endc
.end
