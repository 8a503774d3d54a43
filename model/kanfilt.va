`include "disciplines.vams"

module kanfilt_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // the first state is the output pair, the other two are internal nodes that carry
    // the differential voltage of their state
    electrical x2, x3;

    // held setting
    (*type="instance"*) parameter integer code = 32 from [0:63];
    (*type="instance"*) parameter integer trim = 2 from [0:3];

    // rail against code
    parameter real rail_zero = 1.0;
    parameter real rail_step = 7.14e-3;

    // differential gm of one unit finger against the rail
    parameter real gm_reference = 7.0e-6;
    parameter real rail_reference = 1.2;
    parameter real gm_slope = 17.6e-6;

    // cubic term of a cell's output current over gm, v - cubic v^3, reading the input or each state
    // a state's own term holds the movement of its common mode with the square of its swing
    parameter real cubic_input = 0.0;
    parameter real cubic1 = 0.0;
    parameter real cubic2 = 0.0;
    parameter real cubic3 = 0.0;

    // fingers of each cell, the sign is the coefficient's
    parameter real fingers12 = 6;
    parameter real fingers21 = -8;
    parameter real fingers23 = 14;
    parameter real fingers32 = -13;
    parameter real fingers33 = -21;
    parameter real fingersb3 = 21;

    // output conductance of each state over the unit gm, and its cubic term in the swing
    parameter real loss1 = 0.0;
    parameter real loss2 = 0.0;
    parameter real loss3 = 0.0;
    parameter real swing_loss1 = 0.0;
    parameter real swing_loss2 = 0.0;
    parameter real swing_loss3 = 0.0;

    // state capacitance with every trim group open, and each group's share
    parameter real capacitance1 = 9e-12;
    parameter real capacitance2 = 11e-12;
    parameter real capacitance3 = 9e-12;
    parameter real group1 = 1e-12;
    parameter real group2 = 1.3e-12;
    parameter real group3 = 1e-12;
    parameter real input_capacitance = 0.3e-12;

    // current noise of one unit finger into its differential output
    parameter real noise_white = 0.0;
    parameter real noise_flicker = 0.0;
    parameter real flicker_exponent = 1.0;

    // common mode of the outputs, held through a conductance far below the states'
    parameter real common_mode = 0.6;
    parameter real common_conductance = 1e-12;

    real rail, gm, groups, c1, c2, c3, u, x1, y2, y3;
    real fingers1, fingers2, fingers3;

    analog function real compressed;
        input v, k;
        real v, k;
        begin
            compressed = v - k * v * v * v;
        end
    endfunction

    analog begin
        rail = rail_zero + rail_step * code;
        gm = gm_reference + gm_slope * (rail - rail_reference);

        // trim 00 connects all three groups, 11 none
        groups = 3 - trim;
        c1 = capacitance1 + groups * group1;
        c2 = capacitance2 + groups * group2;
        c3 = capacitance3 + groups * group3;

        u = V(inp, inn);
        x1 = V(outp, outn);
        y2 = V(x2);
        y3 = V(x3);

        // C dx/dt = G(rail) (A x + b u), less each state's loss
        I(outp, outn) <+ ddt(c1 * x1) - gm * fingers12 * compressed(y2, cubic2)
                         + gm * (loss1 * x1 + swing_loss1 * x1 * x1 * x1);
        I(x2) <+ ddt(c2 * y2) - gm * (fingers21 * compressed(x1, cubic1) + fingers23 * compressed(y3, cubic3))
                 + gm * (loss2 * y2 + swing_loss2 * y2 * y2 * y2);
        I(x3) <+ ddt(c3 * y3) - gm * (fingers32 * compressed(y2, cubic2) + fingers33 * compressed(y3, cubic3)
                 + fingersb3 * compressed(u, cubic_input)) + gm * (loss3 * y3 + swing_loss3 * y3 * y3 * y3);
        I(inp, inn) <+ ddt(input_capacitance * u);

        // every finger that drives a state adds its noise there
        fingers1 = abs(fingers12);
        fingers2 = abs(fingers21) + abs(fingers23);
        fingers3 = abs(fingers32) + abs(fingers33) + abs(fingersb3);
        I(outp, outn) <+ white_noise(fingers1 * noise_white, "thermal1");
        I(outp, outn) <+ flicker_noise(fingers1 * noise_flicker, flicker_exponent, "flicker1");
        I(x2) <+ white_noise(fingers2 * noise_white, "thermal2");
        I(x2) <+ flicker_noise(fingers2 * noise_flicker, flicker_exponent, "flicker2");
        I(x3) <+ white_noise(fingers3 * noise_white, "thermal3");
        I(x3) <+ flicker_noise(fingers3 * noise_flicker, flicker_exponent, "flicker3");

        I(outp) <+ common_conductance * (V(outp) - common_mode);
        I(outn) <+ common_conductance * (V(outn) - common_mode);
    end
endmodule
