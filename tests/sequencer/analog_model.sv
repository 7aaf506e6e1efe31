`timescale 1ns/1ps

module carrier_model (
    input  logic pwr,
    input  logic boost,
    output logic above
);

    real threshold_ns = 40.0;
    bit  never_trips  = 1'b0;
    int  level_ps     = 0;
    int  threshold_ps;

    // log envelope in 10 ps steps
    // the level counts picoseconds of growth with boost, so the threshold is reached threshold_ns after pwr
    // the nominal tail grows at half that rate, and the tank dies ten times faster than it grows
    always #0.01 begin
        threshold_ps = $rtoi(threshold_ns * 1000.0);
        if (pwr === 1'b1) begin
            if (!never_trips)
                level_ps += (boost === 1'b1) ? 10 : 5;
        end else begin
            level_ps -= 100;
        end
        if (level_ps < 0)
            level_ps = 0;
        if (level_ps > 2 * threshold_ps)
            level_ps = 2 * threshold_ps;
        above = (level_ps >= threshold_ps);
    end

endmodule

module trip_latch (
    input  logic strobe,
    input  logic strobe_en,
    input  logic above,
    output logic trip
);

    bit   stale_hold = 1'b0;
    logic state;

    always @(posedge strobe or negedge strobe_en)
        if (strobe_en !== 1'b1)
            state <= 1'b0;
        else
            state <= above;

    // stale_hold models a latch that kept its last decision through power-down
    // only a strobe overwrites it, and the clear does not
    always @(posedge strobe)
        stale_hold <= 1'b0;

    // regeneration takes 0.3 ns, and the clear acts at once
    assign #(0.3, 0) trip = stale_hold | state;

endmodule
