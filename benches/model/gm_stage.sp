corduo gm stage: admittances, DC sweep and large-signal sweep of lna_core

.include header.spice
.include cells.spice
.include quiescent.spice
.include large_signal.spice
.options reltol=1e-4

* core with its bias and driver, sources at vss
* The outputs are held at the quiescent point of the whole circuit, and each port gets a source
* whose current is read, so a run gives one column of the admittance matrix.
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vband band_sel 0 dc 0
Venable enable vdd 0
Xbias iref enable vg1 vcas vdd 0 bias_mirror
Xdriver band_sel enable sw_gate sw_bias trap_gate trap_bias vdd 0 switch_driver
Xcore gate_p gate_n source_p source_n out_p out_n trap_p trap_n vcas sw_gate sw_bias trap_gate trap_bias 0 lna_core
Vgate_p gate_p gate_tone_p dc 0 ac 0
Vgate_n gate_n gate_tone_n dc 0 ac 0
Vsource_p source_p 0 dc 0 ac 0
Vsource_n source_n 0 dc 0 ac 0
Vout_p out_p out_tone_p dc {out_quiescent} ac 0
Vout_n out_n out_tone_n dc {out_quiescent} ac 0
* The trap's ports sit at the output's level, as its inductors hold them in the whole circuit.
Vtrap_p trap_p 0 dc {out_quiescent} ac 0
Vtrap_n trap_n 0 dc {out_quiescent} ac 0

* tones of the large-signal sweep, in anti-phase on the two sides
* large_signal.spice holds the peak of each tone against time in Vgate_amplitude and
* Vout_amplitude, the tone's frequency, the output's phase against the gate and the run's length.
* Both peaks are zero at time zero, so these sources are shorts in the other runs.
Bgate_p gate_tone_p vg1 v = v(gate_amplitude) * sin(2 * pi * tone_frequency * time)
Bgate_n gate_tone_n vg1 v = -v(gate_amplitude) * sin(2 * pi * tone_frequency * time)
Bout_p out_tone_p 0 v = v(out_amplitude) * sin(2 * pi * tone_frequency * time + out_phase)
Bout_n out_tone_n 0 v = -v(out_amplitude) * sin(2 * pi * tone_frequency * time + out_phase)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply_volts = "$&supply"
destroy

* drive each port pair differentially in each state
foreach state low high
  strcmp other $state high
  if $other = 0
    alter Vband dc = $supply_volts
  else
    alter Vband dc = 0
  end
  foreach port gate source out trap
    alter Vgate_p acmag = 0
    alter Vgate_n acmag = 0
    alter Vsource_p acmag = 0
    alter Vsource_n acmag = 0
    alter Vout_p acmag = 0
    alter Vout_n acmag = 0
    alter Vtrap_p acmag = 0
    alter Vtrap_n acmag = 0
    strcmp other $port gate
    if $other = 0
      alter Vgate_p acmag = 0.5
      alter Vgate_n acmag = 0.5
      alter @Vgate_n[acphase] = 180
    end
    strcmp other $port source
    if $other = 0
      alter Vsource_p acmag = 0.5
      alter Vsource_n acmag = 0.5
      alter @Vsource_n[acphase] = 180
    end
    strcmp other $port out
    if $other = 0
      alter Vout_p acmag = 0.5
      alter Vout_n acmag = 0.5
      alter @Vout_n[acphase] = 180
    end
    strcmp other $port trap
    if $other = 0
      alter Vtrap_p acmag = 0.5
      alter Vtrap_n acmag = 0.5
      alter @Vtrap_n[acphase] = 180
    end
    ac lin 43 1.8e9 6e9
    wrdata {$port}_{$state}.txt i(Vgate_p) i(Vsource_p) i(Vout_p) i(Vtrap_p)
    destroy
  end
end

* sweep one side's gate at the quiescent output, 2.4 GHz state
alter Vband dc = 0
dc Vgate_p -0.2 0.2 0.01
wrdata dc_sweep.txt i(Vout_p)
destroy

* large-signal sweep at 2.44 GHz, 2.4 GHz state
* Steps of 20 ps put 20 points in each period.
save gate_p out_p vout_p#branch
tran 20p $&large_signal_stop 0 20p
wrdata large_signal.txt v(gate_p) v(out_p) i(Vout_p)
.endc
.end
