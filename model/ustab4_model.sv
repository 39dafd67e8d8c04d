`timescale 1ns / 1ps

module ustab4_model #(
    parameter real STEP_NS      = 625.0,
    parameter real PHC_DELAY_NS = 156.25
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  real        vth,
    input  logic [4:0] hits_needed,
    output real        v1_first,
    output real        mid,
    output real        v1,
    output real        out,
    output logic       hit,
    output logic       detect
);

    localparam real SKEW_NS = 0.001;

    logic clk_second, rst_n_second, unused_hit;

    // the second section runs 1 ps behind the first, so that each of its steps reads mid after the
    // first section has stepped to the same instant
    assign #(SKEW_NS) clk_second = clk;
    assign #(SKEW_NS) rst_n_second = rst_n;

    biquad_model #(.STEP_NS(STEP_NS), .PHC_DELAY_NS(PHC_DELAY_NS), .COMPARATOR(1'b0),
                   .PARAMETERS_ARG("section1")) first (
        .clk(clk),
        .rst_n(rst_n),
        .vin(vin),
        .vth(vth),
        .v1(v1_first),
        .out(mid),
        .hit(unused_hit)
    );

    biquad_model #(.STEP_NS(STEP_NS), .PHC_DELAY_NS(PHC_DELAY_NS), .SKEW_NS(SKEW_NS),
                   .PARAMETERS_ARG("section2")) second (
        .clk(clk_second),
        .rst_n(rst_n_second),
        .vin(mid),
        .vth(vth),
        .v1(v1),
        .out(out),
        .hit(hit)
    );

    hit_counter counter (
        .clk(clk),
        .rst_n(rst_n),
        .hit(hit),
        .hits_needed(hits_needed),
        .detect(detect)
    );

endmodule
