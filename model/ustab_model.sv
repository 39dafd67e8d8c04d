`timescale 1ns / 1ps

module ustab_model #(
    parameter real STEP_NS      = 625.0,
    parameter real PHC_DELAY_NS = 156.25
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  real        vth,
    input  logic [4:0] hits_needed,
    output real        v1,
    output real        out,
    output logic       hit,
    output logic       detect
);

    biquad_model #(.STEP_NS(STEP_NS), .PHC_DELAY_NS(PHC_DELAY_NS)) core (
        .clk(clk),
        .rst_n(rst_n),
        .vin(vin),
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
