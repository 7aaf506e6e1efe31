`timescale 1ns/1ps

// co-simulation top for d_cosim, never synthesised
module sequencer_cosim (
    input  logic en,
    input  logic clk,
    input  logic trip,
    output logic pwr,
    output logic boost,
    output logic strobe_en,
    output logic clk_run,
    output logic ready,
    output logic bypass
);

    // power-on reset, an enable pulse of one picosecond whose falling edge resets the flops
    // the bridges give EN its first level with no edge, so the flops would otherwise start unknown,
    // where the silicon sees EN low at power-up as a held reset
    logic start = 1'b1;
    initial #0.001 start = 1'b0;

    sequencer core (
        .en(en | start),
        .clk(clk),
        .trip(trip),
        .pwr(pwr),
        .boost(boost),
        .strobe_en(strobe_en),
        .clk_run(clk_run),
        .ready(ready),
        .bypass(bypass)
    );

endmodule
