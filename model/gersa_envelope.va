// GERSA envelope model

`include "disciplines.vams"

module gersa_envelope(in, fast_charge, stage_enable, power_down, out, vdd, vss);
    input in, fast_charge, stage_enable, power_down;
    output out;
    inout vdd, vss;
    electrical in, fast_charge, stage_enable, power_down, out, vdd, vss;
    electrical bias, onset, opened;

    // Small signal and compression
    parameter real gain_db = 15.0;
    parameter real vsat = 0.8 from (0:inf);
    parameter real smoothness = 2.0 from (0:inf);

    // Bias settling
    parameter real tau = 60e-9 from (0:inf);
    parameter real tau_filter = 100e-9 from (0:inf);
    parameter real tau_down = 5e-9 from (0:inf);

    // Bias level reached while fast_charge is closed, as a fraction of the settled bias
    parameter real closed_level = 1.0 from (0:inf);

    // Dip when fast_charge opens: step times a fall with tau_onset less a
    // recovery with tau_step, as a fraction of the settled bias
    parameter real step = 0.0;
    parameter real tau_step = 10e-9 from (0:inf);
    parameter real tau_onset = 0.0 from [0:inf);

    // Supply currents
    parameter real i_stages = 7e-3 from [0:inf);
    parameter real i_idle = 0.5e-3 from [0:inf);
    parameter real i_down = 0.2e-6 from [0:inf);

    // Logic levels
    parameter real threshold = 0.9;
    parameter real edge_width = 0.02 from (0:inf);

    real charge, enable, down, target, settling, kick, level, gain, drive, amplitude;

    analog begin
        // Read the sequencer's outputs as smooth levels
        charge = 0.5 * (1.0 + tanh((V(fast_charge, vss) - threshold) / edge_width));
        enable = 0.5 * (1.0 + tanh((V(stage_enable, vss) - threshold) / edge_width));
        down = 0.5 * (1.0 + tanh((V(power_down, vss) - threshold) / edge_width));

        // Settle the bias, through the filter resistor once fast_charge opens
        target = enable * (1.0 - down) * (charge * closed_level + 1.0 - charge);
        settling = down * tau_down + (1.0 - down) * (charge * tau + (1.0 - charge) * tau_filter);
        I(bias) <+ V(bias) - target;
        I(bias) <+ settling * ddt(V(bias));

        // Lag the opening of fast_charge twice, so that the dip falls with
        // tau_onset and recovers with tau_step. The dip is scaled by the
        // target, so it vanishes in power-down.
        I(onset) <+ V(onset) - (1.0 - charge);
        I(onset) <+ tau_onset * ddt(V(onset));
        I(opened) <+ V(opened) - (1.0 - charge);
        I(opened) <+ tau_step * ddt(V(opened));
        kick = step * target * (V(onset) - V(opened));
        level = V(bias) - kick;

        // Bound the step while the bias or the dip still moves. The
        // simulator's own step control let the dip pass under a 100 ns
        // ceiling, because it does not see these internal constants.
        if (abs(kick) > 1e-4)
            $bound_step(0.1 * min(tau_step, max(tau_onset, 1e-9)));
        else if (abs(V(bias) - target) > 1e-4)
            $bound_step(0.1 * settling);

        // Scale the gain with the bias level and compress on a Rapp curve.
        // The square keeps the power real when the bias undershoots zero,
        // and the floor keeps its derivative finite when the drive is zero.
        gain = pow(10.0, gain_db / 20.0) * level;
        drive = gain * V(in, vss);
        amplitude = drive / pow(1.0 + pow(drive * drive / (vsat * vsat) + 1e-30, smoothness), 0.5 / smoothness);
        V(out, vss) <+ amplitude;

        // Draw the supply current of the bias and the stages
        I(vdd, vss) <+ (1.0 - down) * (i_idle + i_stages * V(bias)) + down * i_down;
    end
endmodule
