Trap node with a known bias and transfer, written as ac24 writes it

* balun into 150 ohm a side, so each input side carries 0.375 of the differential EMF
* A matched input would give S11 no value in dB, so the input is 150 ohm.
Vsource_p emf_p 0 dc 0 ac 0.5
Vsource_n emf_n 0 dc 0 ac 0.5 180
Rsource_p emf_p rf_p 50
Rsource_n emf_n rf_n 50
Rinput_p rf_p 0 150
Rinput_n rf_n 0 150

* outputs at ten times the input, and trap nodes behind 0.57 pF, biased at 0.6 V through 20 kohm
* The 0.57 pF reads 53 ohm at 5.25 GHz against the 20 kohm, so each node follows its output.
Eout_p out_p 0 rf_p 0 10
Eout_n out_n 0 rf_n 0 10
Vbias bias 0 dc 0.6
Ca out_p trap_node_a 0.57p
Cb out_n trap_node_b 0.57p
Ra bias trap_node_a 20k
Rb bias trap_node_b 20k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* record the node bias
op
let trap_bias_a = v(trap_node_a)
let trap_bias_b = v(trap_node_b)
print trap_bias_a trap_bias_b > trap_op.txt

* sweep, with the transfer to the nodes
ac lin 601 1e9 7e9
let trap_a = v(trap_node_a)
let trap_b = v(trap_node_b)
wrdata ac.txt v(out_p) v(out_n) v(rf_p) v(rf_n) v(emf_p) v(emf_n) trap_a trap_b
.endc
.end
