corduo standby current in power-down

.include ../spice/corduo.sp
.include fixture.sp

* supply through the pin, reference fed beside it
* Vdd feeds the vdd pin and the mixer loads alone, so its current is the pin's current. The
* reference keeps running in power-down from a source of its own.
Vdd vdd 0 dc {vdd} pwl(0 0 10n {vdd})
Vreference reference 0 dc {vdd} pwl(0 0 10n {vdd})
Iref reference iref dc 100u pwl(0 0 10n 100u)

* quiet balun, 5.2 GHz state
Vsource_p emf_p 0 0
Vsource_n emf_n 0 0
Vband band_drive 0 dc {vdd} pwl(0 0 10n {vdd})

* enable low, except in the entry run
Venable enable_drive 0 dc 0 pwl(0 0 1 0)

.control
set num_threads=1

* long power-down, from an operating point
op
let standby_op = -i(Vdd)
let supply = v(vdd)
let gate = v(xdut.vg1)
let cascode = v(xdut.vcas)
let reference = v(iref)
set supply_volts = "$&supply"
echo "standby: operating point vg1 $&gate V, vcas $&cascode V, iref $&reference V"
print standby_op gate cascode reference > standby_op.txt
destroy

* ramp the supply with enable low, read 2 us later
* Each reading is a 100 ns average, because the solver's supply current wanders by a few nA
* from step to step.
save i(Vdd)
tran 5n 2.06u
meas tran standby_ramp avg i(Vdd) from=1.96u to=2.06u
let standby_ramp = -standby_ramp
print standby_ramp > standby_ramp.txt
destroy

* enter power-down from the on state at 100 ns, read 2 us later
alter @Venable[pwl] = [ 0 0 10n $supply_volts 100n $supply_volts 100.1n 0 ]
save i(Vdd)
tran 5n 2.16u
meas tran standby_entry avg i(Vdd) from=2.06u to=2.16u
meas tran on_current avg i(Vdd) from=80n to=100n
let standby_entry = -standby_entry
let on_current = -on_current
print standby_entry on_current > standby_entry.txt
.endc
.end
