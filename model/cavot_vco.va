// Cavot VCO model

`include "constants.vams"
`include "disciplines.vams"

module cavot_vco(VDD, VSS, VCONT, EN, TRIM0, TRIM1, TRIM2, TRIM3, OUT_I, OUT_Q);
    inout VDD, VSS;
    input VCONT, EN, TRIM0, TRIM1, TRIM2, TRIM3;
    output OUT_I, OUT_Q;
    electrical VDD, VSS, VCONT, EN, TRIM0, TRIM1, TRIM2, TRIM3, OUT_I, OUT_Q;
    electrical phase;

    // ring against its load, fitted at each corner
    parameter real f_top = 2e9 from (0:inf);
    parameter real u_half = 30 from (0:inf);
    parameter real steepness = 1 from (0:inf);

    // floor that the clamp holds where the loads carry little, fitted at each corner
    parameter real f_clamp = 2e8 from (0:inf);
    parameter real clamp_slope = 0;
    parameter real sharpness = 4 from [1:inf);

    // unit load against VCONT, fitted at each corner
    parameter real v_threshold = 0.5;
    parameter real exponent = 1 from (0:inf);

    // fixed by the cell
    parameter real base_units = 4 from (0:inf);
    parameter real vcont_ref = 0.6;
    parameter real smoothing = 0.04 from (0:inf);
    parameter real edge_sharpness = 6 from (0:inf);

    real vdd, bits, code, drive, drive_ref, load, ring, held, frequency, enable, turns;

    analog begin
        vdd = V(VDD, VSS);

        // Read the trim pins as a code. Each bit is a steep but smooth step at VDD/2, so
        // that the solver never meets a jump.
        bits = 0.5 * (1 + tanh((V(TRIM0, VSS) - vdd / 2) / 0.02));
        code = bits;
        bits = 0.5 * (1 + tanh((V(TRIM1, VSS) - vdd / 2) / 0.02));
        code = code + 2 * bits;
        bits = 0.5 * (1 + tanh((V(TRIM2, VSS) - vdd / 2) / 0.02));
        code = code + 4 * bits;
        bits = 0.5 * (1 + tanh((V(TRIM3, VSS) - vdd / 2) / 0.02));
        code = code + 8 * bits;

        // load of each output in units of one segment unit at vcont_ref: the base and the
        // enabled segments, all with their gates at VCONT, each following its gate overdrive
        drive = smoothing * ln(1 + exp((vdd - V(VCONT, VSS) - v_threshold) / smoothing));
        drive_ref = smoothing * ln(1 + exp((vdd - vcont_ref - v_threshold) / smoothing));
        load = (base_units + code) * pow(drive / drive_ref, exponent);

        // frequency of the ring against its load, rising towards f_top
        ring = f_top * pow(load, steepness) / (pow(load, steepness) + pow(u_half, steepness));

        // never below the floor that the clamp holds, joined smoothly
        held = f_clamp * exp(clamp_slope * (V(VCONT, VSS) - vcont_ref));
        frequency = pow(pow(ring, sharpness) + pow(held, sharpness), 1 / sharpness);

        // EN stops the phase and holds both outputs low
        enable = 0.5 * (1 + tanh((V(EN, VSS) - vdd / 2) / 0.02));

        // phase in cycles on a unit capacitance charged by the frequency
        // While EN is low a 1 S conductance holds the phase at zero, which also gives the
        // node its operating point. Start a simulation with EN low, as the macro powers up.
        I(phase) <+ ddt(V(phase));
        I(phase) <+ -enable * frequency;
        I(phase) <+ (1 - enable) * V(phase);

        // OUT_Q a quarter cycle behind OUT_I
        turns = V(phase);
        V(OUT_I, VSS) <+ enable * vdd * 0.5
            * (1 + tanh(edge_sharpness * sin(2 * `M_PI * turns)));
        V(OUT_Q, VSS) <+ enable * vdd * 0.5
            * (1 + tanh(edge_sharpness * sin(2 * `M_PI * (turns - 0.25))));
    end
endmodule
