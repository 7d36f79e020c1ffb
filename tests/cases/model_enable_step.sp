corduo model: enable step with a tone

.model stepped corduo wake_tau=1e-08
+ gate_r=2.16 gate_source_c=299f gate_drain_c=164f feedback_c=5.84f feedback_r=210
+ stack_g=0.176m stack_c=1.16f source_c=83f body_gm=10m
Nmodel rf_p rf_n out_p out_n band_sel enable iref vdd 0 stepped

Vdd vdd 0 1.2
Iref vdd iref 100u
Vband band_sel 0 0
Venable enable 0 pwl(0 0 2e-08 0 2.01e-08 1.2)

Vsource_p emf_p 0 sin(0 4.472m 2.44e9 0 0 0)
Vsource_n emf_n 0 sin(0 4.472m 2.44e9 0 0 180)
Rsource_p emf_p rf_p 50
Rsource_n emf_n rf_n 50
Cmixer_p out_p vdd 150f
Cmixer_n out_n vdd 150f
Rmixer_p out_p vdd 2k
Rmixer_n out_n vdd 2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let lag = v(nmodel#lag)
let supply_current = -i(Vdd)
print lag supply_current > off_op.txt
destroy
save emf_p emf_n out_p out_n nmodel#lag vdd#branch
tran 20p 1.1e-07 0 20p
let lag = v(nmodel#lag)
let supply_current = -i(Vdd)
wrdata step.txt v(emf_p) v(emf_n) v(out_p) v(out_n) lag supply_current
.endc
.end
