corduo stability: mixed-mode K and delta, and ring-down

.include ../spice/corduo.sp
.include fixture.sp

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* input ports 1 and 2 through the balun resistors
Vsource_p emf_p 0 dc 0 ac 0
Vsource_n emf_n 0 dc 0 ac 0

* output ports 3 and 4, AC coupled
* The 1 F blocks keep the 50 ohm ports off the DC bias. For the ring-down they drop to 1 aF, which
* lifts the ports without leaving a 1 F node for the transient to integrate.
Vport_p port_p 0 dc 0 ac 0
Vport_n port_n 0 dc 0 ac 0
Rport_p port_p block_p 50
Rport_n port_n block_n 50
Cblock_p block_p out_p 1
Cblock_n block_n out_n 1

* current kicks, differential at 20 ns, common at 60 ns, supply at 100 ns
* The supply kick goes into the on-chip supply, because the bench's source holds the pin. Each
* response is read over four 10 ns windows, and the last of them is the next kick's quiet window.
* The run ends 1 ns after the last response's windows.
Ikick_p out_p 0 dc 0 pulse(0 1m 20n 20p 20p 100p 1)
Ikick_n out_n 0 dc 0 pulse(0 -1m 20n 20p 20p 100p 1)
Ikick_common_p out_p 0 dc 0 pulse(0 1m 60n 20p 20p 100p 1)
Ikick_common_n out_n 0 dc 0 pulse(0 1m 60n 20p 20p 100p 1)
Ikick_supply 0 xdut.vdd_chip dc 0 pulse(0 2m 100n 20p 20p 100p 1)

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

* sweep both inductor models and both band states
foreach variant 0 1
  alterparam inductor_variant = $variant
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
      wrdata ports_{$variant}_{$state}_{$port}.txt v(rf_p) v(rf_n) v(out_p) v(out_n) i(Vsource_p) i(Vsource_n) i(Vport_p) i(Vport_n)
      destroy
    end
  end
end

* ring down in both band states, low-loss inductors
* Reset before each state, because an operating point started from the last transient's end
* fails to converge and ngspice then quietly starts from a transient one.
foreach state 0 1
  reset
  alter Cblock_p = 1e-18
  alter Cblock_n = 1e-18
  * The ring-down solves to a relative tolerance of 1e-3, as the other transient benches do.
  option reltol=1e-3
  if $state = 1
    alter Vband dc = $supply_volts
  else
    alter Vband dc = 0
  end
  * Steps of 10 ps put 19 points in each period of 5.25 GHz. Steps of 5 ps read the same first
  * peaks within 0.4% and the same figures, at 1.75 times the CPU time.
  tran 10p 141n 0 10p
  wrdata ringdown_{$state}.txt v(out_p) v(out_n) v(vdd) v(xdut.vdd_chip) v(xdut.vcas) v(xdut.vg1)
  destroy
end
.endc
.end
