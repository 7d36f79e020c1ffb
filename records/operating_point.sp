corduo saturation voltages of the cascode and input devices

.include ../spice/corduo.sp
.include ../benches/fixture.sp

* supply, reference, 2.4 GHz state, no tone
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vband band_drive 0 0
Venable enable_drive vdd 0
Vsource_p emf_p 0 0
Vsource_n emf_n 0 0

.control
set num_threads=1
op

* read the device's own operating point
* The kit's model reports the drain saturation voltage as vdss. Devices keep their names only in
* the schematic, so this bench runs with --schematic.
let cascode_vds = @n.xdut.xcore.xm2a.nsg13_lv_nmos[vds]
let cascode_vdsat = @n.xdut.xcore.xm2a.nsg13_lv_nmos[vdss]
let input_vds = @n.xdut.xcore.xm1a.nsg13_lv_nmos[vds]
let input_vdsat = @n.xdut.xcore.xm1a.nsg13_lv_nmos[vdss]
echo "cascode_vds_op_v = $&cascode_vds"
echo "cascode_vdsat_op_v = $&cascode_vdsat"
echo "input_vds_op_v = $&input_vds"
echo "input_vdsat_op_v = $&input_vdsat"
.endc
.end
