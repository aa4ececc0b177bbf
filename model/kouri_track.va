`include "disciplines.vams"

// Every internal node carries the differential voltage of its integrator node, so each capacitance and
// conductance below is a differential one (half the value to ground on each side).
module kouri_track(in_p, in_n, out_p, out_n);
    inout in_p, in_n, out_p, out_n;
    electrical in_p, in_n, out_p, out_n;
    electrical a1, b1, a2, b2;

    // Gm3 and Gm4 (gm_cell)
    parameter real gm = 2.0e-3 from (0:inf);
    parameter real g3 = 0.0;

    // Gm1 (gm_in)
    parameter real gm_in = 0.33e-3 from (0:inf);
    parameter real g3_in = 0.0;

    // integrator nodes at the code in use
    parameter real c_a = 2.0e-12 from (0:inf);
    parameter real c_b = 2.0e-12 from (0:inf);
    parameter real g_a = 0.2e-3 from [0:inf);
    parameter real g_b = 0.2e-3 from [0:inf);

    // driver into the mixer input
    parameter real gain = 0.7 from (0:inf);

    analog function real transfer;
        input v, linear, cubic;
        real v, linear, cubic;
        transfer = linear * v + cubic * v * v * v;
    endfunction

    analog begin
        // biquad 1
        I(a1) <+ c_a * ddt(V(a1)) + g_a * V(a1);
        I(a1) <+ -transfer(V(in_p, in_n), gm_in, g3_in);
        I(a1) <+ transfer(V(b1), gm, g3);
        I(b1) <+ c_b * ddt(V(b1)) + g_b * V(b1);
        I(b1) <+ -transfer(V(a1), gm, g3);

        // biquad 2
        I(a2) <+ c_a * ddt(V(a2)) + g_a * V(a2);
        I(a2) <+ -transfer(V(a1), gm_in, g3_in);
        I(a2) <+ transfer(V(b2), gm, g3);
        I(b2) <+ c_b * ddt(V(b2)) + g_b * V(b2);
        I(b2) <+ -transfer(V(a2), gm, g3);

        // driver
        V(out_p) <+ 0.5 * gain * V(a2);
        V(out_n) <+ -0.5 * gain * V(a2);
    end
endmodule
