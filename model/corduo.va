// corduo behavioural model

`include "disciplines.vams"
`include "constants.vams"

// noisy resistor and conductance
`define resistor(a, b, r) I(a, b) <+ V(a, b) / (r) + white_noise(4 * `P_K * $temperature / (r), "thermal");
`define conductance(a, b, g) I(a, b) <+ V(a, b) * (g) + white_noise(4 * `P_K * $temperature * (g), "thermal");

// inductor with the series and shunt loss that give Q of quality at both band centres
`define lossy_inductor(a, x, b, l) V(a, x) <+ (l) * ddt(I(a, x)); `resistor(x, b, series_per_henry * (l)) `resistor(a, b, shunt_per_henry * (l))

// Band selection: band_sel high is the 5.2 GHz state. enable low powers the model down.
// Each side is the half circuit of the differential mode, so vg1 and the tank's centre tap are
// at ground for the signal, and the model draws no bias current through its signal path.

module corduo(rf_p, rf_n, out_p, out_n, band_sel, enable, iref, vdd, vss);
  inout rf_p, rf_n, out_p, out_n, band_sel, enable, iref, vdd, vss;
  electrical rf_p, rf_n, out_p, out_n, band_sel, enable, iref, vdd, vss;
  electrical lag;
  electrical pad_p, pad_n, series_p, series_n, gate_p, gate_n;
  electrical inner_p, inner_n, source_p, source_n, mid_p, mid_n, bank_p, bank_n;
  electrical bond_x_p, bond_x_n, lg1_x_p, lg1_x_n, lg2_x_p, lg2_x_n;
  electrical ls_x_p, ls_x_n, tank_x_p, tank_x_n, feedback_x_p, feedback_x_n;
  electrical trap_x_p, trap_x_n, trap_p, trap_n, trap_node_p, trap_node_n;

  // inductor loss, Q of 10 at both band centres
  parameter real band_low = 2.44e9;
  parameter real band_high = 5.25e9;
  parameter real quality = 10;

  // input network, fitted to the input_match block
  parameter real bond_l = 1e-9 from (0:inf);
  parameter real pad_c = 50e-15 from [0:inf);
  parameter real series_l = 1.9e-9 from (0:inf);
  parameter real series_c = 480e-15 from (0:inf);
  parameter real shunt_l = 3.67e-9 from (0:inf);

  // input device, fitted to the gm stage's admittances
  parameter real gate_r = 6 from (0:inf);
  parameter real gate_source_c = 560e-15 from (0:inf);
  parameter real gate_drain_c = 66e-15 from [0:inf);
  parameter real cascode_tau = 6.5e-12 from (0:inf);
  parameter real feedback_c = 0 from [0:inf);
  parameter real feedback_r = 0 from [0:inf);
  parameter real source_c = 0 from [0:inf);
  parameter real body_gm = 0;
  parameter real stack_g = 0 from [0:inf);
  parameter real stack_c = 0 from [0:inf);
  parameter real degeneration_l = 0.28e-9 from (0:inf);

  // drain current of one side: the cubic fitted to the gm stage's DC sweep at the quiescent
  // output, the headroom term to its large-signal sweep at 2.44 GHz
  // id = (quiescent + g1 u + g2 u^2 + g3 u^3) * headroom(out), u the gate-source swing
  parameter real quiescent_current = 4.7e-3 from (0:inf);
  parameter real g1 = 48e-3 from (0:inf);
  parameter real g2 = 0;
  parameter real g3 = 0;
  parameter real out_quiescent = 1.1 from (0:inf);
  parameter real out_slope = 0;
  parameter real knee_offset = 0;
  parameter real knee_per_amp = 0;
  parameter real knee_width = 1 from (0:inf);
  parameter real drain_noise = 0 from [0:inf);

  // output of the core per side and state, fitted to its output admittance
  // a fixed capacitance, and per state a shunt conductance and a series resistance and
  // capacitance for the bank
  parameter real output_c = 0 from [0:inf);
  parameter real low_shunt_g = 0.2e-3 from [0:inf);
  parameter real low_bank_r = 3 from [0:inf);
  parameter real low_bank_c = 1.46e-12 from (0:inf);
  parameter real high_shunt_g = 0.3e-3 from [0:inf);
  parameter real high_bank_r = 0.4 from [0:inf);
  parameter real high_bank_c = 0.21e-12 from (0:inf);

  // tank inductance of one side in the differential mode
  parameter real tank_l = 2.5e-9 from (0:inf);

  // cross-band trap of one side: its inductor, then a series resistance and capacitance to the
  // virtual ground, fitted to the core's trap port when open (low) and closed (high)
  parameter real trap_l = 8e-9 from (0:inf);
  parameter real low_trap_r = 100 from [0:inf);
  parameter real low_trap_c = 70e-15 from (0:inf);
  parameter real high_trap_r = 3 from [0:inf);
  parameter real high_trap_c = 0.57e-12 from (0:inf);

  // supply and reference
  parameter real supply_current = 10e-3 from [0:inf);
  parameter real reference_r = 5e3 from (0:inf);

  // power-down: time constant of the lagged enable, fitted to the transistor wake-up
  parameter real wake_tau = 15e-9 from (0:inf);
  // Node mid keeps this conductance, so that it has a DC path with the cascode off.
  parameter real mid_g = 1e-6 from (0:inf);

  real series_per_henry, shunt_per_henry, cascode_g, mid_c;
  real enabled, on;
  real select, high, shunt_g, bank_r, bank_c, closed, trap_r, trap_c;
  real u_p, u_n, headroom_p, headroom_n, current_p, current_n, headroom_slope;

  // slope of the headroom term against the output at the quiescent point, per volt
  analog function real quiescent_slope;
    input knee, slope, quiescent_out, width;
    real knee, slope, quiescent_out, width, level;
    begin
      level = tanh((quiescent_out - knee) / width);
      quiescent_slope = slope + (1 - level * level) / (width * level);
    end
  endfunction

  analog function real headroom;
    input out, knee, slope, quiescent_out, width;
    real out, knee, slope, quiescent_out, width;
    headroom = (1 + slope * (out - quiescent_out)) * tanh((out - knee) / width)
               / tanh((quiescent_out - knee) / width);
  endfunction

  analog begin
    series_per_henry = 2 * `M_PI * band_low * band_high / (quality * (band_low + band_high));
    shunt_per_henry = 2 * `M_PI * quality * (band_low + band_high);
    // Give the cascode its own gm and put the rest of its delay on the middle node.
    cascode_g = g1;
    mid_c = max(cascode_tau * cascode_g - gate_drain_c, 1e-18);

    // lag enable by a first-order state
    // Node lag sees one siemens to the switched target and wake_tau farad, so V(lag) follows
    // enable with the time constant wake_tau and is 0 with enable low.
    enabled = 0.5 * (1 + tanh((V(enable, vss) - 0.5 * V(vdd, vss)) / 0.03));
    I(lag, vss) <+ V(lag, vss) - enabled;
    I(lag, vss) <+ wake_tau * ddt(V(lag, vss));
    on = V(lag, vss);

    // select the band smoothly, and hold the 2.4 GHz state in power-down as the switch driver does
    select = 0.5 * (1 + tanh((V(band_sel, vss) - 0.5 * V(vdd, vss)) / 0.03));
    high = enabled * select;
    shunt_g = low_shunt_g + high * (high_shunt_g - low_shunt_g);
    bank_r = low_bank_r + high * (high_bank_r - low_bank_r);
    bank_c = low_bank_c + high * (high_bank_c - low_bank_c);

    // close the trap in the 5.2 GHz state and in power-down, as the switch driver does
    closed = 1 - enabled * (1 - select);
    trap_r = low_trap_r + closed * (high_trap_r - low_trap_r);
    trap_c = low_trap_c + closed * (high_trap_c - low_trap_c);

    // bond wire and pad
    `lossy_inductor(rf_p, bond_x_p, pad_p, bond_l)
    `lossy_inductor(rf_n, bond_x_n, pad_n, bond_l)
    I(pad_p, vss) <+ pad_c * ddt(V(pad_p, vss));
    I(pad_n, vss) <+ pad_c * ddt(V(pad_n, vss));

    // series branch to the gate
    `lossy_inductor(pad_p, lg1_x_p, series_p, series_l)
    `lossy_inductor(pad_n, lg1_x_n, series_n, series_l)
    I(series_p, gate_p) <+ series_c * ddt(V(series_p, gate_p));
    I(series_n, gate_n) <+ series_c * ddt(V(series_n, gate_n));

    // shunt inductor to vg1, at ground for the signal
    `lossy_inductor(gate_p, lg2_x_p, vss, shunt_l)
    `lossy_inductor(gate_n, lg2_x_n, vss, shunt_l)

    // gate resistance and capacitances
    `resistor(gate_p, inner_p, gate_r)
    `resistor(gate_n, inner_n, gate_r)
    I(inner_p, source_p) <+ gate_source_c * ddt(V(inner_p, source_p));
    I(inner_n, source_n) <+ gate_source_c * ddt(V(inner_n, source_n));
    I(inner_p, mid_p) <+ gate_drain_c * ddt(V(inner_p, mid_p));
    I(inner_n, mid_n) <+ gate_drain_c * ddt(V(inner_n, mid_n));

    // reverse coupling from the output to the gate
    `resistor(out_p, feedback_x_p, max(feedback_r, 1e-3))
    `resistor(out_n, feedback_x_n, max(feedback_r, 1e-3))
    I(feedback_x_p, gate_p) <+ feedback_c * ddt(V(feedback_x_p, gate_p));
    I(feedback_x_n, gate_n) <+ feedback_c * ddt(V(feedback_x_n, gate_n));

    // source degeneration, with the source's own capacitance
    I(source_p, vss) <+ source_c * ddt(V(source_p, vss));
    I(source_n, vss) <+ source_c * ddt(V(source_n, vss));
    `lossy_inductor(source_p, ls_x_p, vss, degeneration_l)
    `lossy_inductor(source_n, ls_x_n, vss, degeneration_l)

    // drain current with its cubic term and the cascode's headroom
    // The output nodes sit at vdd in the model, so the swing is taken about out_quiescent.
    // Computed outside a function, this slope left OpenVAF's model stalling in the transient.
    headroom_slope = quiescent_slope(knee_offset + knee_per_amp * quiescent_current, out_slope,
                                     out_quiescent, knee_width);
    u_p = V(inner_p, source_p);
    u_n = V(inner_n, source_n);
    current_p = quiescent_current + g1 * u_p + g2 * u_p * u_p + g3 * u_p * u_p * u_p;
    current_n = quiescent_current + g1 * u_n + g2 * u_n * u_n + g3 * u_n * u_n * u_n;
    headroom_p = headroom(out_quiescent + V(out_p, vdd), knee_offset + knee_per_amp * current_p,
                          out_slope, out_quiescent, knee_width);
    headroom_n = headroom(out_quiescent + V(out_n, vdd), knee_offset + knee_per_amp * current_n,
                          out_slope, out_quiescent, knee_width);
    // The headroom term's slope at the quiescent point is left out, because the output
    // conductance at the band centres is in shunt_g and stack_g, fitted to the core's output
    // admittance. The drain's currents and noise scale with the lagged enable.
    I(mid_p, source_p) <+ on * (current_p * headroom_p - quiescent_current * (1 + headroom_slope * V(out_p, vdd)));
    I(mid_n, source_n) <+ on * (current_n * headroom_n - quiescent_current * (1 + headroom_slope * V(out_n, vdd)));
    I(mid_p, source_p) <+ -on * body_gm * V(source_p, vss);
    I(mid_n, source_n) <+ -on * body_gm * V(source_n, vss);
    I(mid_p, source_p) <+ white_noise(drain_noise * on, "drain");
    I(mid_n, source_n) <+ white_noise(drain_noise * on, "drain");

    // output admittance of the stack, noiseless because drain_noise holds the stack's noise
    // Its conductance is the channel's and scales with enable; its capacitance stays when off.
    I(out_p, source_p) <+ on * stack_g * (V(out_p, vdd) - V(source_p, vss)) + stack_c * ddt(V(out_p, source_p));
    I(out_n, source_n) <+ on * stack_g * (V(out_n, vdd) - V(source_n, vss)) + stack_c * ddt(V(out_n, source_n));

    // cascode, scaled with the drain, and the conductance that holds node mid when off
    // Scaling the drain alone would pass the current of Cgd through the cascode to the tank.
    I(out_p, mid_p) <+ -on * cascode_g * V(mid_p, vss);
    I(out_n, mid_n) <+ -on * cascode_g * V(mid_n, vss);
    I(mid_p, vss) <+ mid_c * ddt(V(mid_p, vss)) + mid_g * V(mid_p, vss);
    I(mid_n, vss) <+ mid_c * ddt(V(mid_n, vss)) + mid_g * V(mid_n, vss);

    // core output and bank of the selected state
    // The shunt conductance goes to vdd, which is ground for the signal as vss is, so that it
    // carries no DC current and the supply current in power-down is the reference's alone.
    `conductance(out_p, vdd, shunt_g)
    `conductance(out_n, vdd, shunt_g)
    I(out_p, vss) <+ output_c * ddt(V(out_p, vss));
    I(out_n, vss) <+ output_c * ddt(V(out_n, vss));
    `resistor(out_p, bank_p, max(bank_r, 1e-3))
    `resistor(out_n, bank_n, max(bank_r, 1e-3))
    I(bank_p, vss) <+ ddt(bank_c * V(bank_p, vss));
    I(bank_n, vss) <+ ddt(bank_c * V(bank_n, vss));

    // tank, one side to the supply
    `lossy_inductor(out_p, tank_x_p, vdd, tank_l)
    `lossy_inductor(out_n, tank_x_n, vdd, tank_l)

    // trap of each side, its inductor to the core's trap port
    // Its capacitance goes to vdd, where the output sits at DC, so that a change of state moves no charge.
    `lossy_inductor(out_p, trap_x_p, trap_p, trap_l)
    `lossy_inductor(out_n, trap_x_n, trap_n, trap_l)
    `resistor(trap_p, trap_node_p, max(trap_r, 1e-3))
    `resistor(trap_n, trap_node_n, max(trap_r, 1e-3))
    I(trap_node_p, vdd) <+ ddt(trap_c * V(trap_node_p, vdd));
    I(trap_node_n, vdd) <+ ddt(trap_c * V(trap_node_n, vdd));

    // supply and reference
    I(vdd, vss) <+ on * supply_current;
    I(iref, vss) <+ V(iref, vss) / reference_r;
  end
endmodule
