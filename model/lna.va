// elavo behavioural model

`include "constants.vams"
`include "disciplines.vams"

module elavo_lna(rfin, rfout, vss);
  inout rfin, rfout, vss;
  electrical rfin, rfout, vss;
  electrical gate, tank, base, collector, arm, hiss;

  // Every contribution goes to a named branch. OpenVAF dropped unnamed
  // contributions that shared a node with a named coil branch, without a warning.
  branch (rfin, vss) input_pad, input_shunt;
  branch (rfin, gate) input_arm;
  branch (gate, vss) input_gate, gate_noise;
  branch (hiss, vss) unit_noise;
  branch (tank, vss) tank_shunt, tank_coil;
  branch (tank, base) interstage_arm;
  branch (base, vss) interstage_gate;
  branch (collector, vss) output_stage, output_shunt, output_coil;
  branch (collector, arm) output_arm;
  branch (arm, rfout) output_block;
  branch (rfout, vss) output_pad;

  // input match (ohm, H, F)
  parameter real input_resistance = 45.06 from [0:inf);
  parameter real input_inductance = 61.34e-12 from (0:inf);
  parameter real input_capacitance = 79.17e-15 from (0:inf);
  parameter real input_pad_capacitance = 1e-18 from [0:inf);
  parameter real input_shunt_inductance = 643e-12 from (0:inf);
  parameter real input_shunt_resistance = 30.0 from [0:inf);

  // first stage and interstage (S, H, F, ohm)
  parameter real input_transconductance = 76.45e-3 from [0:inf);
  parameter real tank_inductance = 100e-12 from (0:inf);
  parameter real tank_capacitance = 52.44e-15 from (0:inf);
  parameter real interstage_resistance = 124.6 from [0:inf);
  parameter real interstage_inductance = 81.81e-12 from (0:inf);
  parameter real interstage_capacitance = 46.35e-15 from (0:inf);

  // second stage and its limit (S, A)
  parameter real output_transconductance = 0.1 from (0:inf);
  parameter real output_current_limit = 21.00e-3 from (0:inf);

  // output match (ohm, H, F)
  parameter real output_resistance = 47.67 from (0:inf);
  parameter real output_inductance = 86.8e-12 from (0:inf);
  parameter real output_capacitance = 76.86e-15 from (0:inf);
  parameter real output_series_inductance = 294.2e-12 from (0:inf);
  parameter real output_series_capacitance = 31.41e-15 from (0:inf);
  parameter real output_pad_capacitance = 34.64e-15 from [0:inf);

  // input noise (V/sqrt(Hz), A/sqrt(Hz), F) and correlation
  parameter real noise_voltage = 5.537e-9 from [0:inf);
  parameter real noise_current = 45.58e-12 from [0:inf);
  parameter real noise_correlation = -1.0 from [-1:1];
  parameter real noise_capacitance = 11.44e-15 from [0:inf);

  analog begin
    // unit noise shared by both input sources
    // The hiss node carries 1 V^2/Hz of white noise across a noiseless 1 ohm, so
    // scaled copies of V(hiss) form the correlated parts. It is zero outside .noise.
    I(unit_noise) <+ V(unit_noise);
    I(unit_noise) <+ white_noise(1.0, "correlated");

    // input series loop, pad and shunt coil
    // The shunt coil's loss is noiseless, so the fitted input sources carry its noise.
    V(input_arm) <+ input_resistance * I(input_arm) + input_inductance * ddt(I(input_arm));
    V(input_arm) <+ noise_correlation * noise_voltage * V(unit_noise);
    V(input_arm) <+ white_noise((1.0 - noise_correlation * noise_correlation) * noise_voltage * noise_voltage, "series");
    I(input_gate) <+ input_capacitance * ddt(V(input_gate));
    I(input_gate) <+ noise_current * V(unit_noise);
    // The noise current also carries j omega noise_capacitance times the
    // correlated noise voltage, as collector shot noise does at the base. A
    // white current alone cannot follow the noise figure's rise at slow.
    // Keep this term on its own branch. On input_gate, beside the gate's own
    // ddt, OpenVAF compiled a model whose S21 was wrong even with a zero value.
    I(gate_noise) <+ noise_capacitance * noise_correlation * noise_voltage * ddt(V(unit_noise));
    I(input_pad) <+ input_pad_capacitance * ddt(V(input_pad));
    V(input_shunt) <+ input_shunt_resistance * I(input_shunt) + input_shunt_inductance * ddt(I(input_shunt));

    // first stage into the interstage tank
    // The tank is lossless on purpose. S21 cannot tell tank loss from arm loss,
    // so all of it sits in interstage_resistance and the fit stays unique.
    I(tank_shunt) <+ input_transconductance * V(input_gate);
    I(tank_shunt) <+ tank_capacitance * ddt(V(tank_shunt));
    V(tank_coil) <+ tank_inductance * ddt(I(tank_coil));
    V(interstage_arm) <+ interstage_resistance * I(interstage_arm) + interstage_inductance * ddt(I(interstage_arm));
    I(interstage_gate) <+ interstage_capacitance * ddt(V(interstage_gate));

    // second stage, limited
    I(output_stage) <+ output_current_limit * tanh(output_transconductance * V(interstage_gate) / output_current_limit);

    // output tank, series arm and pad
    I(output_shunt) <+ V(output_shunt) / output_resistance + output_capacitance * ddt(V(output_shunt));
    V(output_coil) <+ output_inductance * ddt(I(output_coil));
    V(output_arm) <+ output_series_inductance * ddt(I(output_arm));
    I(output_block) <+ output_series_capacitance * ddt(V(output_block));
    I(output_pad) <+ output_pad_capacitance * ddt(V(output_pad));
  end
endmodule
