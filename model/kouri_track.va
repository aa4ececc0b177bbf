`include "disciplines.vams"

// Every internal node carries the differential voltage of its integrator node, so each capacitance and
// conductance below is a differential one (half the value to ground on each side).
module kouri_track(in_p, in_n, out_p, out_n);
    inout in_p, in_n, out_p, out_n;
    electrical in_p, in_n, out_p, out_n;
    electrical gate, a1, b1, a2, b2;

    // Gm3 and Gm4 (gm_cell): output current against input and output voltage
    parameter real gm = 2.0e-3 from (0:inf);
    parameter real g3 = 0.0;
    parameter real k21 = 0.0;
    parameter real k12 = 0.0;
    parameter real k03 = 0.0;

    // Gm1 (gm_in)
    parameter real gm_in = 0.33e-3 from (0:inf);
    parameter real g3_in = 0.0;
    parameter real k21_in = 0.0;
    parameter real k12_in = 0.0;
    parameter real k03_in = 0.0;

    // integrator nodes at the code in use, with the cubic term of their charge
    parameter real c_a = 2.0e-12 from (0:inf);
    parameter real c_b = 2.0e-12 from (0:inf);
    parameter real g_a = 0.2e-3 from [0:inf);
    parameter real g_b = 0.2e-3 from [0:inf);
    parameter real q3_a = 0.0;
    parameter real q3_b = 0.0;

    // input coupling into the gm_in gates; none (c_c = 0) drives the gates from the pins
    parameter real c_c = 0.0 from [0:inf);
    parameter real c_g = 0.0 from [0:inf);
    parameter real g_g = 0.0 from [0:inf);

    // driver into the mixer input
    parameter real gain = 0.7 from (0:inf);
    parameter real gain3 = 0.0;

    analog function real transfer;
        input v, out, linear, cubic, in2out, inout2, out3;
        real v, out, linear, cubic, in2out, inout2, out3;
        transfer = linear * v + cubic * v * v * v + in2out * v * v * out + inout2 * v * out * out + out3 * out * out * out;
    endfunction

    analog begin
        // input coupling
        if (c_c > 0) begin
            I(in_p, in_n) <+ c_c * ddt(V(in_p, in_n) - V(gate));
            I(gate) <+ -c_c * ddt(V(in_p, in_n) - V(gate)) + c_g * ddt(V(gate)) + g_g * V(gate);
        end else begin
            V(gate) <+ V(in_p, in_n);
        end

        // biquad 1, Gm4 with its inputs crossed
        I(a1) <+ ddt(c_a * V(a1) + q3_a * V(a1) * V(a1) * V(a1)) + g_a * V(a1);
        I(a1) <+ -transfer(V(gate), V(a1), gm_in, g3_in, k21_in, k12_in, k03_in);
        I(a1) <+ -transfer(-V(b1), V(a1), gm, g3, k21, k12, k03);
        I(b1) <+ ddt(c_b * V(b1) + q3_b * V(b1) * V(b1) * V(b1)) + g_b * V(b1);
        I(b1) <+ -transfer(V(a1), V(b1), gm, g3, k21, k12, k03);

        // biquad 2
        I(a2) <+ ddt(c_a * V(a2) + q3_a * V(a2) * V(a2) * V(a2)) + g_a * V(a2);
        I(a2) <+ -transfer(V(a1), V(a2), gm_in, g3_in, k21_in, k12_in, k03_in);
        I(a2) <+ -transfer(-V(b2), V(a2), gm, g3, k21, k12, k03);
        I(b2) <+ ddt(c_b * V(b2) + q3_b * V(b2) * V(b2) * V(b2)) + g_b * V(b2);
        I(b2) <+ -transfer(V(a2), V(b2), gm, g3, k21, k12, k03);

        // driver
        V(out_p) <+ 0.5 * (gain * V(a2) + gain3 * V(a2) * V(a2) * V(a2));
        V(out_n) <+ -0.5 * (gain * V(a2) + gain3 * V(a2) * V(a2) * V(a2));
    end
endmodule
