`include "constants.vams"
`include "disciplines.vams"

module channel(IN, HIT, VTHP, VTHN, IBIAS, VDD, VSS);
    inout IN, HIT, VTHP, VTHN, IBIAS, VDD, VSS;
    electrical IN, HIT, VTHP, VTHN, IBIAS, VDD, VSS;
    electrical loop, loop_rate, ivout, shaped, baseline, net, source, stage1, stage2, latch, stage4, delayed;

    // INPUT
    parameter real input_resistance = 34 from (0:inf);          // ohm, FVF input over the pulse
    parameter real input_level = 0.54;                          // V, IN at rest
    parameter real bias_resistance = 35e3 from (0:inf);         // ohm, IBIAS over its 20 uA

    // PREAMP
    parameter real transimpedance = 7200 from (0:inf);          // ohm, low-frequency gain before the coupling
    parameter real loop_frequency = 350e6 from (0:inf);         // Hz, natural frequency of the FVF loop
    parameter real loop_damping = 0.5 from (0:inf);             // FVF loop
    parameter real first_pole = 1.4e-9 from (0:inf);            // s, I-V stage
    parameter real second_pole = 0.9e-9 from (0:inf);           // s, shaper
    parameter real coupling_time = 750e-9 from (0:inf);         // s, R2 C1, high-pass to the baseline
    parameter real compression_knee = 0.6 from (0:inf);         // V, PRE signal where the mirror starts to clip
    parameter real compressed_slope = 0.5 from [0:1];           // gain above the knee over gain below it
    parameter real knee_softness = 0.03 from (0:inf);           // V

    // RESTORER
    parameter real restorer_rate = 0.11e6 from (0:inf);         // V/s, standing source over the capacitance at AC
    parameter real restorer_knee = 1e-3 from (0:inf);           // V, PRE signal over which the sink grows e-fold
    parameter real restorer_limit = 17 from (2:inf);            // sink at its full tail over the standing source at rest
    parameter real restorer_pole = 3e-9 from [0:inf);           // s, the sink's lag behind PRE's signal

    // REFERENCE
    parameter real reference_coupling = 0.5 from [0:1];         // share of the pair's common-source swing on REFERENCE
    parameter real reference_time = 2e-9 from (0:inf);          // s, REFERENCE's return through the replica
    parameter real pair_range = 0.2 from (0:inf);               // V, PRE signal over which the common source follows

    // DISCRIMINATOR
    parameter real offset = 0;                                  // V, input-referred
    parameter real input_range = 0.1 from (0:inf);              // V, overdrive over which stages 1 and 2 are linear
    parameter real gain_pole = 0.3e-9 from (0:inf);             // s, each of stages 1, 2 and 4
    parameter real linear_range = 0.01 from (0:inf);            // V, stage 3 input over which the latch is linear
    parameter real hysteresis_feedback = 0.012 from (0:inf);    // V, latch state fed back to its input
    parameter real stage_pole = 0.15e-9 from (0:inf);           // s, stage 3 with the hysteresis
    parameter real output_pole = 0.75e-9 from (0:inf);          // s, d2c delay
    parameter real switch_level = 0 from (-1:1);                // delayed latch state at which HIT switches
    parameter real output_edge = 0.05 from (0:inf);             // delayed latch state over which HIT swings
    parameter real output_resistance = 500 from (0:inf);        // ohm, HIT driver

    real omega, signal_current, signal, compressed, excess, sink_share, follower, overdrive, level;

    analog begin
        // INPUT
        signal_current = (V(IN, VSS) - input_level) / input_resistance;
        I(IN, VSS) <+ signal_current;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / bias_resistance;

        // FVF LOOP
        // Each state node carries a voltage through a unit conductance, so its equation reads
        // time constant times dV/dt plus V equals its drive. The input resistance and the
        // sensor make the first pole outside the model.
        omega = 2 * `M_PI * loop_frequency;
        I(loop) <+ ddt(V(loop)) / omega - V(loop_rate);
        I(loop_rate) <+ ddt(V(loop_rate)) / omega + 2 * loop_damping * V(loop_rate) + V(loop) - transimpedance * signal_current;

        // I-V STAGE AND SHAPER
        I(ivout) <+ V(ivout) - V(loop);
        I(ivout) <+ ddt(first_pole * V(ivout));
        I(shaped) <+ V(shaped) - V(ivout);
        I(shaped) <+ ddt(second_pole * V(shaped));

        // COMPRESSION
        excess = (V(shaped) - compression_knee) / knee_softness;
        if (excess > 0)
            compressed = V(shaped) - (1 - compressed_slope) * knee_softness * (excess + ln(1 + exp(-excess)));
        else
            compressed = V(shaped) - (1 - compressed_slope) * knee_softness * ln(1 + exp(excess));

        // COUPLING TO THE BASELINE
        // R2 moves the baseline slowly, and the restorer's sink less its standing source pulls it
        // back. In units of the source at rest the sink is the last pair's share of its tail,
        // restorer_limit / (1 + (restorer_limit - 1) exp(signal / restorer_knee)), and the source,
        // steered by a balanced pair on the same drive, 2 / (1 + exp(signal / restorer_knee)); both
        // are written with tanh so that a large pulse cannot overflow them. Their difference, the
        // node net, is 0 at rest and lags PRE by restorer_pole.
        signal = compressed - V(baseline);
        sink_share = 0.5 * (1 - tanh(0.5 * (signal / restorer_knee + ln(restorer_limit - 1))));
        I(net) <+ V(net) - (restorer_limit * sink_share - (1 - tanh(0.5 * signal / restorer_knee)));
        I(net) <+ ddt(restorer_pole * V(net));
        I(baseline) <+ V(baseline) - compressed + coupling_time * restorer_rate * V(net);
        I(baseline) <+ ddt(coupling_time * V(baseline));

        // REFERENCE
        // The pair's common source follows PRE until the pair has switched, and REFERENCE follows
        // the common source through the other gate until the replica pulls it back.
        follower = pair_range * tanh(signal / pair_range);
        I(source) <+ V(source) - follower;
        I(source) <+ ddt(reference_time * V(source));

        // DISCRIMINATOR
        // PRE is VTHP less the signal, REFERENCE is VTHN less its share, and the channel fires
        // while PRE is below REFERENCE.
        overdrive = V(VTHN, VSS) - reference_coupling * (follower - V(source)) - (V(VTHP, VSS) - signal) - offset;
        I(stage1) <+ V(stage1) - input_range * tanh(overdrive / input_range);
        I(stage1) <+ ddt(gain_pole * V(stage1));
        I(stage2) <+ V(stage2) - V(stage1);
        I(stage2) <+ ddt(gain_pole * V(stage2));
        I(latch) <+ V(latch) - tanh((V(stage2) + hysteresis_feedback * V(latch)) / linear_range);
        I(latch) <+ ddt(stage_pole * V(latch));
        I(stage4) <+ V(stage4) - V(latch);
        I(stage4) <+ ddt(gain_pole * V(stage4));

        // D2C
        I(delayed) <+ V(delayed) - V(stage4);
        I(delayed) <+ ddt(output_pole * V(delayed));
        level = 0.5 * (1 + tanh((V(delayed) - switch_level) / output_edge));
        I(HIT, VSS) <+ (V(HIT, VSS) - level * V(VDD, VSS)) / output_resistance;
    end
endmodule
