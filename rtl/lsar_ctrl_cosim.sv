// Cosimulation wrapper for lsar_ctrl with one input and one output vector.
`timescale 1ns / 1ps
module lsar_ctrl_cosim (
    input  logic [3:0]  in_vec,   // {cmp, start, pd, clk}
    output logic [20:0] out_vec   // {ready, data, dac ^ 8'h80, ~pd_a, ~vcm_split, cmp_en, sample}
);
    logic       sample, cmp_en, vcm_split, pd_a, ready;
    logic [7:0] dac, data;

    lsar_ctrl ctrl (
        .clk(in_vec[0]), .pd(in_vec[1]), .start(in_vec[2]), .cmp(in_vec[3]),
        .sample, .cmp_en, .vcm_split, .pd_a, .dac, .data, .ready
    );

    // d_cosim holds every output low until Icarus first runs, and the
    // operating point is taken there. The outputs that are high in power-down
    // leave inverted, so that state is the power-down state, and the bench
    // inverts them back.
    assign out_vec = {ready, data, dac ^ 8'h80, ~pd_a, ~vcm_split, cmp_en, sample};
endmodule
