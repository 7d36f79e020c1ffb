corduo model: wake-up and off-state gain, 2.4 GHz state

.include header.spice
.include parameters.spice
.include fixture.sp

* the model in place of the transistors
.subckt corduo rf_p rf_n out_p out_n band_sel enable iref vdd vss
Nmodel rf_p rf_n out_p out_n band_sel enable iref vdd vss corduo_fitted
.ends

* supply, reference and band
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vband band_drive 0 dc 0

* one tone at -40 dBm, as in the transistor run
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
* The internal nodes of an OSDI device are named instance#node.
op
let supply = v(vdd)
set supply_volts = "$&supply"
let lag = v(n.xdut.nmodel#lag)
let mid = v(n.xdut.nmodel#mid_p)
let supply_current = -i(Vdd)
print lag mid supply_current > model_off_op_low.txt
destroy
alter Vband dc = $supply_volts
op
let lag = v(n.xdut.nmodel#lag)
let mid = v(n.xdut.nmodel#mid_p)
let supply_current = -i(Vdd)
print lag mid supply_current > model_off_op_high.txt
destroy

* gains with enable low, in each band state
save out_p out_n emf_p emf_n
ac lin 241 1e9 7e9
wrdata model_off_high.txt v(out_p) v(out_n) v(emf_p) v(emf_n)
destroy
alter Vband dc = 0
ac lin 241 1e9 7e9
wrdata model_off_low.txt v(out_p) v(out_n) v(emf_p) v(emf_n)
destroy

* wake-up into the 2.4 GHz state from the enable-low operating point
* Steps of 20 ps keep 20 points in each period of the tone, as the fit needs. The run
* leaves a settled 20 ns after wake-ups of up to 130 ns, and a longer one fails the bench.
tran 20p 150n 0 20p
wrdata model_wake.txt v(emf_p) v(emf_n) v(out_p) v(out_n)
.endc
.end
