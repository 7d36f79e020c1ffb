corduo S-parameters: the four-port of both band states, Q-10 inductors

.include ../spice/corduo.sp
.include ../benches/fixture.sp

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* input ports 1 and 2 through the balun resistors
Vsource_p emf_p 0 dc 0 ac 0
Vsource_n emf_n 0 dc 0 ac 0

* output ports 3 and 4, AC coupled
* The 1 F blocks keep the 50 ohm ports off the DC bias, as in the stability bench.
Vport_p port_p 0 dc 0 ac 0
Vport_n port_n 0 dc 0 ac 0
Rport_p port_p block_p 50
Rport_n port_n block_n 50
Cblock_p block_p out_p 1
Cblock_n block_n out_n 1

Vband band_drive 0 dc 0
Venable enable_drive vdd 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find the supply for band_sel
op
let supply = v(vdd)
set supply_volts = "$&supply"
destroy

* drive each port in turn, in both band states
* The sweep and the order of runs are those of the stability bench's Q-10 part, so the files
* agree with the ones that bench writes.
alterparam inductor_variant = 0
reset
foreach state 0 1
  if $state = 1
    alter Vband dc = $supply_volts
  else
    alter Vband dc = 0
  end
  foreach port 1 2 3 4
    alter Vsource_p acmag = 0
    alter Vsource_n acmag = 0
    alter Vport_p acmag = 0
    alter Vport_n acmag = 0
    if $port = 1
      alter Vsource_p acmag = 1
    end
    if $port = 2
      alter Vsource_n acmag = 1
    end
    if $port = 3
      alter Vport_p acmag = 1
    end
    if $port = 4
      alter Vport_n acmag = 1
    end
    ac dec 40 0.1e9 20e9
    wrdata ports_0_{$state}_{$port}.txt v(rf_p) v(rf_n) v(out_p) v(out_n) i(Vsource_p) i(Vsource_n) i(Vport_p) i(Vport_n)
    destroy
  end
end
.endc
.end
