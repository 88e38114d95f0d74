// majlad behavioural model: the orthonormal ladder's state equations on differential voltages
`include "disciplines.vams"

// current of a coefficient cell reading v: Gm with compression and its excess phase as a delay.
// v_lin tanh(v / v_lin) = v - k3 v^3 + ..., with v_lin = 1/sqrt(3 k3): the cubic term of a
// differential pair that, unlike a bare cubic, saturates instead of turning back at large swings
`define CELL(gm, v) ((gm) * (v_lin * tanh((v) / v_lin) - tau * ddt(v)))

// b and gL run at 1.5 times their k with a longer Rs, so they have a compression of their own
`define WIDE_CELL(gm, v) ((gm) * (v_lin_wide * tanh((v) / v_lin_wide) - tau * ddt(v)))

module majlad(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // states x1..x5 and the summing node ys, each a differential voltage to ground
    electrical x1, x2, x3, x4, x5, ys;

    // coefficient cells, S (unit cell 40.84 uS times alpha, b, c and k_gl)
    parameter real gm_a1 = 30.156e-6 from (0:inf);
    parameter real gm_a2 = 20.349e-6 from (0:inf);
    parameter real gm_a3 = 23.933e-6 from (0:inf);
    parameter real gm_a4 = 32.566e-6 from (0:inf);
    parameter real gm_a5 = 37.928e-6 from (0:inf);
    parameter real gm_b  = 22.205e-6 from (0:inf);
    parameter real gm_c1 = 53.781e-6 from [0:inf);
    parameter real gm_c3 = 14.256e-6 from [0:inf);
    parameter real gm_c5 = 0.9923e-6 from [0:inf);
    parameter real gm_gl = 34.721e-6 from (0:inf);

    // differential capacitance of each node, F
    parameter real c_x1 = 6.5e-12 from (0:inf);
    parameter real c_x2 = 6.5e-12 from (0:inf);
    parameter real c_x3 = 6.5e-12 from (0:inf);
    parameter real c_x4 = 6.5e-12 from (0:inf);
    parameter real c_x5 = 6.5e-12 from (0:inf);
    parameter real c_ys = 0.25e-12 from [0:inf);

    // differential conductance of each node: the cells' outputs and the cmfb input, S; at x5 and ys it
    // also carries the difference between a5 or gL in place and on its own, which can be negative
    parameter real g_x1 = 0 from [0:inf);
    parameter real g_x2 = 0 from [0:inf);
    parameter real g_x3 = 0 from [0:inf);
    parameter real g_x4 = 0 from [0:inf);
    parameter real g_x5 = 0;
    parameter real g_ys = 0;

    // every cell: i = Gm (v - k3 v^3 + ...) delayed by tau; k3 in 1/V^2, k3_wide for b and gL
    parameter real k3 = 0 from [0:inf);
    parameter real k3_wide = 0 from [0:inf);
    parameter real tau = 0 from [0:inf);

    // output buffer
    parameter real g_buf = 0.85 from (0:inf);
    parameter real v_ocm = 0.3;

    real u, v_lin, v_lin_wide;

    analog begin
        v_lin = k3 > 0 ? 1 / sqrt(3 * k3) : 1e6;
        v_lin_wide = k3_wide > 0 ? 1 / sqrt(3 * k3_wide) : 1e6;
        u = V(inp, inn);

        I(x1) <+ c_x1 * ddt(V(x1)) + g_x1 * V(x1) - `CELL(gm_a1, V(x2));
        I(x2) <+ c_x2 * ddt(V(x2)) + g_x2 * V(x2) + `CELL(gm_a1, V(x1)) - `CELL(gm_a2, V(x3));
        I(x3) <+ c_x3 * ddt(V(x3)) + g_x3 * V(x3) + `CELL(gm_a2, V(x2)) - `CELL(gm_a3, V(x4));
        I(x4) <+ c_x4 * ddt(V(x4)) + g_x4 * V(x4) + `CELL(gm_a3, V(x3)) - `CELL(gm_a4, V(x5));
        I(x5) <+ c_x5 * ddt(V(x5)) + g_x5 * V(x5) + `CELL(gm_a4, V(x4)) + `CELL(gm_a5, V(x5)) - `WIDE_CELL(gm_b, u);

        I(ys) <+ c_ys * ddt(V(ys)) + g_ys * V(ys) + `WIDE_CELL(gm_gl, V(ys))
                 - `CELL(gm_c1, V(x1)) - `CELL(gm_c3, V(x3)) - `CELL(gm_c5, V(x5));

        V(outp) <+ v_ocm + 0.5 * g_buf * V(ys);
        V(outn) <+ v_ocm - 0.5 * g_buf * V(ys);
    end
endmodule
