`timescale 1ns/1ps

module sequencer (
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

    logic       strobe_on;
    logic       release_trip;
    logic [2:0] rise_count;
    logic       release_timeout;
    logic       released;
    logic       bypass_open;
    logic       ready_state;

    assign released = release_trip | release_timeout;

    // strobe enable and release by trip, on the falling edge
    // trip is taken only when strobe_on was set a falling edge earlier, which puts a fresh strobe in between
    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            strobe_on    <= 1'b0;
            release_trip <= 1'b0;
        end else begin
            if (released) begin
                strobe_on <= 1'b0;
            end else if (strobe_on && trip) begin
                strobe_on    <= 1'b0;
                release_trip <= 1'b1;
            end else begin
                strobe_on <= 1'b1;
            end
        end
    end

    // timeout, bypass and ready, on the rising edge
    // after a release by trip the tail filter's bypass opens on the next rising edge, about five VBN time
    // constants after the release, and READY follows one edge later, once the opening's own kick has settled
    // after a timeout both come on the next rising edge, as the timeout is already late
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            rise_count      <= 3'd0;
            release_timeout <= 1'b0;
            bypass_open     <= 1'b0;
            ready_state     <= 1'b0;
        end else begin
            if (rise_count != 3'd5)
                rise_count <= rise_count + 3'd1;
            if (rise_count == 3'd4 && !released)
                release_timeout <= 1'b1;
            if (released)
                bypass_open <= 1'b1;
            if (bypass_open || release_timeout)
                ready_state <= 1'b1;
        end
    end

    // every output is gated by en so that it settles with en itself, before the flops leave their state
    // strobe_on and release_timeout may both be high for half a cycle, and their reset race could glitch strobe_en
    assign pwr       = en;
    assign boost     = en & ~released;
    assign strobe_en = en & strobe_on & ~release_timeout;
    assign clk_run   = en & ~ready_state;
    assign ready     = en & ready_state;
    assign bypass    = ~(en & bypass_open);

endmodule
