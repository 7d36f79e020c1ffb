corduo gm stage: admittances, drain noise and DC sweep of lna_core

.include header.spice
.include cells.spice
.include quiescent.spice
.options reltol=1e-4

* core with its bias and driver, sources at vss
* The outputs are held at the quiescent point of the whole circuit, and each port gets a source
* whose current is read, so a run gives one column of the admittance matrix.
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vband band_sel 0 dc 0
Venable enable vdd 0
Xbias iref enable vg1 vcas vdd 0 bias_mirror
Xdriver band_sel enable sw_gate sw_bias vdd 0 switch_driver
Xcore gate_p gate_n source_p source_n out_p out_n vcas sw_gate sw_bias 0 lna_core
Vgate_p gate_p vg1 dc 0 ac 0
Vgate_n gate_n vg1 dc 0 ac 0
Vsource_p source_p 0 dc 0 ac 0
Vsource_n source_n 0 dc 0 ac 0
Vout_p out_p 0 dc {out_quiescent} ac 0
Vout_n out_n 0 dc {out_quiescent} ac 0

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
  foreach port gate source out
    alter Vgate_p acmag = 0
    alter Vgate_n acmag = 0
    alter Vsource_p acmag = 0
    alter Vsource_n acmag = 0
    alter Vout_p acmag = 0
    alter Vout_n acmag = 0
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
    ac lin 43 1.8e9 6e9
    wrdata {$port}_{$state}.txt i(Vgate_p) i(Vsource_p) i(Vout_p)
    destroy
  end
end

* sweep one side over gate voltage at each output voltage, 2.4 GHz state
alter Vband dc = 0
foreach out 0.10 0.20 0.30 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.20 1.30 1.40 1.50 1.60 1.70 1.80 1.90 2.00 2.10 2.20
  alter Vout_p dc = $out
  dc Vgate_p -0.2 0.2 0.01
  wrdata dc_{$out}.txt i(Vout_p) v(out_p)
  destroy
end
.endc
.end
