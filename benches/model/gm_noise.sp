corduo gm stage: drain noise of lna_core

.include header.spice
.include cells.spice
.include quiescent.spice
.options reltol=1e-4

* core with its bias and driver, sources at vss, 2.4 GHz state
* The gates are held by sources, so the noise at the outputs is that of the core alone. Each
* output reaches its held voltage through a noiseless 1 ohm, whose voltage is the drain current.
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vband band_sel 0 dc 0
Venable enable vdd 0
Xbias iref enable vg1 vcas vdd 0 bias_mirror
Xdriver band_sel enable sw_gate sw_bias trap_gate trap_bias vdd 0 switch_driver
Xcore gate_p gate_n 0 0 out_p out_n trap_p trap_n vcas sw_gate sw_bias trap_gate trap_bias 0 lna_core
Vgate_p gate_p vg1 dc 0 ac 1
Vgate_n gate_n vg1 dc 0
Rsense_p out_p held_p 1 noisy=0
Rsense_n out_n held_n 1 noisy=0
Vout_p held_p 0 dc {out_quiescent}
Vout_n held_n 0 dc {out_quiescent}
* The trap's ports are held apart from the outputs, because the model's trap has its own noise.
Vtrap_p trap_p 0 dc {out_quiescent}
Vtrap_n trap_n 0 dc {out_quiescent}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out_p, out_n) Vgate_p lin 61 1e9 7e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
