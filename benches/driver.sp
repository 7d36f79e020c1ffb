corduo switch driver static current

* supply and band select through 50 ohm
Vdd vdd 0 {vdd}
Vband band_drive 0 dc {vdd}
Rband band_drive band_sel 50
Venable enable 0 dc {vdd}
Xdriver band_sel enable sw_gate sw_bias trap_gate trap_bias vdd 0 switch_driver

.control
set num_threads=1

* both band states, from operating points
* Each op makes a new plot, so the first state's values travel in variables.
op
let current = -i(Vdd)
let bias = v(sw_bias)
set current_52 = "$&current"
set bias_52 = "$&bias"
alter Vband dc = 0
op
let current = -i(Vdd)
let bias = v(sw_bias)
echo "driver: sw_bias $bias_52 V at 5.2 GHz, $&bias V at 2.4 GHz"
echo "driver: supply current $current_52 A at 5.2 GHz, $&current A at 2.4 GHz"
let static_ma = 1e3 * current
if $current_52 > current
  let static_ma = 1e3 * $current_52
end
echo "static_ma = $&static_ma"
.endc
.end
