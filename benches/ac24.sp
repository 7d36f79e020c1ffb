corduo gain, isolation and input match, 2.4 GHz state

.include ../spice/corduo.sp
.include fixture.sp

* supply, reference, balun and band
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vsource_p emf_p 0 dc 0 ac 0.5
Vsource_n emf_n 0 dc 0 ac 0.5 180
Vband band_drive 0 dc 0
Venable enable_drive vdd 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out_p out_n rf_p rf_n emf_p emf_n xdut.xcore.trap_node_a xdut.xcore.trap_node_b xdut.vss_chip

* record the open trap's node bias
op
let trap_bias_a = v(xdut.xcore.trap_node_a) - v(xdut.vss_chip)
let trap_bias_b = v(xdut.xcore.trap_node_b) - v(xdut.vss_chip)
print trap_bias_a trap_bias_b > trap_op.txt

* sweep, with the transfer to the trap nodes
ac lin 601 1e9 7e9
let trap_a = v(xdut.xcore.trap_node_a) - v(xdut.vss_chip)
let trap_b = v(xdut.xcore.trap_node_b) - v(xdut.vss_chip)
wrdata ac.txt v(out_p) v(out_n) v(rf_p) v(rf_n) v(emf_p) v(emf_n) trap_a trap_b
.endc
.end
