* Switch unit off capacitance and on resistance

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

* one switch of the unit, sized by finger count
.param finger=2u fingers=20 vgate=0 vnode=0.6 node_ac=0.5 gate_ac=0
.param width={finger*fingers}
XM1 a gate b vss sg13_lv_nmos w={width} l=0.13u ng={fingers}
+ ad={finger*0.19u*fingers} as={finger*(0.68u+(fingers-2)/2*0.38u)}
+ pd={(finger+0.38u)*fingers} ps={2*(finger*(2+(fingers-2)/2)+0.68u+(fingers-2)/2*0.38u)}

* nodes a and b in anti-phase, as the tank drives them, or the gate alone
Vss vss 0 0
Va a 0 dc {vnode} ac {node_ac}
Vb b 0 dc {vnode} ac {-node_ac}
Vgate gate 0 dc {vgate} ac {gate_ac}

.control
set num_threads=1
compose counts values 10 20 30 40
let index = 0
while index < length(counts)
  let count = counts[index]
  let width_um = 2*count

  * off state at 5.25 GHz
  alterparam fingers=$&count
  alterparam vgate=0
  alterparam vnode=0.6
  reset
  ac lin 1 5.25e9 5.25e9
  let node_a = imag(-i(Va))/(2*pi*5.25e9*0.5)
  let node_b = imag(i(Vb))/(2*pi*5.25e9*0.5)
  let per_um = 1e15*(node_a + node_b)/2/width_um
  set off_value = $&per_um

  * on state at 2.44 GHz
  alterparam vgate=1.2
  alterparam vnode=0
  reset
  ac lin 1 2.44e9 2.44e9
  let ron_w = width_um/real(-i(Va))
  set on_value = $&ron_w

  * gate capacitance in the on state, for the gate resistor
  alterparam node_ac=0
  alterparam gate_ac=1
  reset
  ac lin 1 2.44e9 2.44e9
  let gate_per_um = 1e15*imag(-i(Vgate))/(2*pi*2.44e9)/width_um
  set gate_value = $&gate_per_um
  alterparam node_ac=0.5
  alterparam gate_ac=0

  echo "off_node_ff_per_um_w$&width_um = $off_value"
  echo "on_ron_w_ohm_um_w$&width_um = $on_value"
  echo "on_gate_ff_per_um_w$&width_um = $gate_value"
  let index = index + 1
end
.endc
.end
