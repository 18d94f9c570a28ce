// nandu-notch behavioural model

`include "disciplines.vams"

module nandu_notch_model(rfin, filt, out);
    inout rfin, filt, out;
    electrical rfin, filt, out;
    electrical nb, n1, n3, n4;

    // Input stage: Gm into filt, which carries R_L and c_p
    (*type="instance"*) parameter real gm_in = 25m;
    (*type="instance"*) parameter real r_l = 130 from (0:inf);
    (*type="instance"*) parameter real c_p = 700f;

    // Bank at the COARSE code: c_n with its switch resistance r_n and leak g_n from filt to n1,
    // and what the code adds at filt (c_f, g_f) and at n1 (c_sw, g_sw)
    (*type="instance"*) parameter real c_n = 480f from (0:inf);
    (*type="instance"*) parameter real r_n = 0 from [0:inf);
    (*type="instance"*) parameter real g_n = 0;
    (*type="instance"*) parameter real c_f = 0;
    (*type="instance"*) parameter real g_f = 0;
    (*type="instance"*) parameter real c_sw = 0;
    (*type="instance"*) parameter real g_sw = 0;

    // Gyrator: M6 follower from n3 to n1, M7 from n1 into n4, M8 cascode from n4 to n3,
    // c_q from n1 to n4; the loss sits in g_1 at n1 and g_3 at n3
    (*type="instance"*) parameter real gm6 = 10m;
    (*type="instance"*) parameter real gm7 = 5m;
    (*type="instance"*) parameter real gm8 = 2m;
    (*type="instance"*) parameter real c_1 = 300f;
    (*type="instance"*) parameter real c_q = 100f;
    (*type="instance"*) parameter real c_4 = 50f;
    (*type="instance"*) parameter real c_n3 = 300f;
    (*type="instance"*) parameter real g_1 = 0;
    (*type="instance"*) parameter real g_3 = 0;

    // Buffer: a_buf with one pole of tau_buf, into the mixer
    (*type="instance"*) parameter real a_buf = 0.8;
    (*type="instance"*) parameter real tau_buf = 20p from [0:inf);

    analog begin
        // Input stage, inverting
        I(filt) <+ gm_in * V(rfin) + V(filt) / r_l + c_p * ddt(V(filt));
        I(filt) <+ g_f * V(filt) + c_f * ddt(V(filt));

        // Bank
        I(filt, nb) <+ c_n * ddt(V(filt, nb));
        V(nb, n1) <+ r_n * I(nb, n1);
        I(filt, n1) <+ g_n * V(filt, n1);
        I(n1) <+ g_sw * V(n1) + c_sw * ddt(V(n1));

        // Gyrator
        I(n1) <+ gm6 * (V(n1) - V(n3)) + g_1 * V(n1) + c_1 * ddt(V(n1));
        I(n1, n4) <+ c_q * ddt(V(n1, n4));
        I(n4) <+ gm7 * V(n1) + c_4 * ddt(V(n4));
        I(n3, n4) <+ -gm8 * V(n4);
        I(n3) <+ g_3 * V(n3) + c_n3 * ddt(V(n3));

        // Buffer, with a 1 ohm source so that its load does not matter
        I(out) <+ V(out) - a_buf * V(filt) + tau_buf * ddt(V(out));
    end
endmodule
