* Switch unit off capacitance and on resistance

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

* switch of the unit, 2.6 um fingers, as in the bank
.param fingers=6 vgate=0 vnode=0.6 node_ac=0.5 gate_ac=0
.param finger=2.6u
.param width={finger*fingers}
XM1 a gate b vss sg13_lv_nmos w={width} l=0.13u ng={fingers}
+ ad={finger*0.19u*fingers} as={finger*(0.68u+(fingers-2)/2*0.38u)}
+ pd={(finger+0.38u)*fingers} ps={2*(finger*(2+(fingers-2)/2)+0.68u+(fingers-2)/2*0.38u)}

* drive nodes a and b in anti-phase, as the tank does
* The gate source has no AC in the node runs, so the gate sits at the virtual ground.
Vss vss 0 0
Va a 0 dc {vnode} ac {node_ac}
Vb b 0 dc {vnode} ac {-node_ac}
Vgate gate 0 dc {vgate} ac {gate_ac}

.control
set num_threads=1

* Vectors live in the plot of each analysis, so the loop keeps its values in variables.
foreach count 2 4 6 8 12
  alterparam fingers=$count
  alterparam node_ac=0.5
  alterparam gate_ac=0

  * off state at 5.25 GHz, nodes at mid-supply
  alterparam vgate=0
  alterparam vnode=0.6
  reset
  ac lin 1 5.25e9 5.25e9
  let width_um = 2.6*$count
  let node_a = imag(-i(Va))/(2*pi*5.25e9*0.5)
  let node_b = imag(i(Vb))/(2*pi*5.25e9*0.5)
  let off_per_um = 1e15*(node_a + node_b)/2/width_um
  set width_value = "$&width_um"
  set off_value = "$&off_per_um"

  * on state at 2.44 GHz, nodes at vss
  alterparam vgate=1.2
  alterparam vnode=0
  reset
  ac lin 1 2.44e9 2.44e9
  let width_um = 2.6*$count
  let ron_w = width_um*real(1/(-i(Va)))
  set on_value = "$&ron_w"

  * gate capacitance on, for the gate resistor
  alterparam node_ac=0
  alterparam gate_ac=1
  reset
  ac lin 1 2.44e9 2.44e9
  let width_um = 2.6*$count
  let gate_per_um = 1e15*imag(-i(Vgate))/(2*pi*2.44e9)/width_um
  set gate_value = "$&gate_per_um"

  echo "width_um_ng$count = $width_value"
  echo "off_node_ff_per_um_ng$count = $off_value"
  echo "on_ron_w_ohm_um_ng$count = $on_value"
  echo "on_gate_ff_per_um_ng$count = $gate_value"
end
.endc
.end
