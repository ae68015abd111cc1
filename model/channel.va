`include "constants.vams"
`include "disciplines.vams"

module channel(IN, HIT, VTHP, VTHN, IBIAS, VDD, VSS);
    inout IN, HIT, VTHP, VTHN, IBIAS, VDD, VSS;
    electrical IN, HIT, VTHP, VTHN, IBIAS, VDD, VSS;
    electrical loop, loop_rate, ivout, shaped, baseline, latch, delayed;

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
    parameter real coupling_time = 20e-9 from (0:inf);          // s, high-pass to the baseline
    parameter real compression_knee = 0.6 from (0:inf);         // V, PRE signal where the mirror starts to clip
    parameter real compressed_slope = 0.5 from [0:1];           // gain above the knee over gain below it
    parameter real knee_softness = 0.03 from (0:inf);           // V

    // DISCRIMINATOR
    parameter real offset = 0;                                  // V, input-referred
    parameter real linear_range = 0.01 from (0:inf);            // V, overdrive over which the tanh stage is linear
    parameter real hysteresis_feedback = 0.012 from (0:inf);    // V, latch state fed back to the input
    parameter real stage_pole = 0.15e-9 from (0:inf);           // s, gain stages
    parameter real output_pole = 0.75e-9 from (0:inf);          // s, d2c delay
    parameter real output_edge = 0.05 from (0:inf);             // latch state over which HIT swings
    parameter real output_resistance = 500 from (0:inf);        // ohm, HIT driver

    real omega, signal_current, signal, compressed, excess, overdrive, level;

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
        I(baseline) <+ V(baseline) - compressed;
        I(baseline) <+ ddt(coupling_time * V(baseline));
        signal = compressed - V(baseline);

        // DISCRIMINATOR
        // PRE is VTHP less the signal, and the channel fires while PRE is below VTHN.
        overdrive = V(VTHN, VSS) - (V(VTHP, VSS) - signal) - offset;
        I(latch) <+ V(latch) - tanh((overdrive + hysteresis_feedback * V(latch)) / linear_range);
        I(latch) <+ ddt(stage_pole * V(latch));

        // D2C
        I(delayed) <+ V(delayed) - V(latch);
        I(delayed) <+ ddt(output_pole * V(delayed));
        level = 0.5 * (1 + tanh(V(delayed) / output_edge));
        I(HIT, VSS) <+ (V(HIT, VSS) - level * V(VDD, VSS)) / output_resistance;
    end
endmodule
