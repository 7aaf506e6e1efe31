`timescale 1ns/1ps

module tb_sequencer;

    localparam real PERIOD     = 25.0;
    localparam real HALF       = 12.5;
    localparam real FIRST_RISE = 12.5;
    localparam real NONE       = -1.0;

    localparam int NORMAL = 0;
    localparam int STALE  = 1;
    localparam int STUCK  = 2;

    logic ref_clk = 1'b0;
    logic en      = 1'bx;
    logic clk;
    logic clk_gated;
    logic trip;
    logic trip_latched;
    logic strobe;
    logic above;
    logic pwr;
    logic boost;
    logic strobe_en;
    logic clk_run;
    logic ready;

    bit   clk_forced  = 1'b0;
    logic clk_force   = 1'b0;
    bit   trip_forced = 1'b0;
    logic trip_force  = 1'b0;

    int passed          = 0;
    int failed          = 0;
    int unknown_outputs = 0;
    bit monitoring      = 1'b0;

    always #(HALF) ref_clk = ~ref_clk;

    // macro around the sequencer
    clock_gate input_gate (.clk(ref_clk), .enable(clk_run), .gated(clk_gated));
    assign clk = clk_forced ? clk_force : clk_gated;

    sequencer dut (
        .en(en),
        .clk(clk),
        .trip(trip),
        .pwr(pwr),
        .boost(boost),
        .strobe_en(strobe_en),
        .clk_run(clk_run),
        .ready(ready)
    );

    clock_gate strobe_gate (.clk(clk), .enable(strobe_en), .gated(strobe));
    carrier_model carrier (.pwr(pwr), .boost(boost), .above(above));
    trip_latch latch (.strobe(strobe), .strobe_en(strobe_en), .above(above), .trip(trip_latched));
    assign trip = trip_forced ? trip_force : trip_latched;

    // output record
    string   names [5] = '{"pwr", "boost", "strobe_en", "clk_run", "ready"};
    realtime rise_at [5];
    realtime fall_at [5];
    int      rises [5];
    int      falls [5];

    task automatic clear_record();
        for (int i = 0; i < 5; i++) begin
            rise_at[i] = NONE;
            fall_at[i] = NONE;
            rises[i]   = 0;
            falls[i]   = 0;
        end
    endtask

    task automatic note(input int index, input logic value);
        if (value === 1'b1) begin
            if (rises[index] == 0)
                rise_at[index] = $realtime;
            rises[index]++;
        end else if (value === 1'b0) begin
            if (falls[index] == 0)
                fall_at[index] = $realtime;
            falls[index]++;
        end
    endtask

    always @(pwr)       note(0, pwr);
    always @(boost)     note(1, boost);
    always @(strobe_en) note(2, strobe_en);
    always @(clk_run)   note(3, clk_run);
    always @(ready)     note(4, ready);

    // unknown outputs, on every change and every 0.5 ns
    // icarus 13 gives $isunknown of a concatenation as 1, so reduce with xor
    function automatic bit outputs_unknown();
        return (^{pwr, boost, strobe_en, clk_run, ready}) === 1'bx;
    endfunction

    always @(pwr or boost or strobe_en or clk_run or ready)
        if (monitoring && outputs_unknown())
            unknown_outputs++;

    always #0.5
        if (monitoring && outputs_unknown())
            unknown_outputs++;

    // checks
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic bit near(input realtime a, input realtime b);
        return (a - b < 0.001) && (b - a < 0.001);
    endfunction

    function automatic string show(input realtime t);
        if (t < 0.0)
            return "none";
        return $sformatf("%0.3f ns", t);
    endfunction

    task automatic check_edges(input string name, input int index, input realtime rise, input realtime fall);
        bit rise_ok;
        bit fall_ok;
        rise_ok = (rise < 0.0) ? (rises[index] == 0) : (rises[index] == 1 && near(rise_at[index], rise));
        fall_ok = (fall < 0.0) ? (falls[index] == 0) : (falls[index] == 1 && near(fall_at[index], fall));
        check(rise_ok, $sformatf("%s: %s rose %0d times, first at %s, expected %s",
                                 name, names[index], rises[index], show(rise_at[index]), show(rise)));
        check(fall_ok, $sformatf("%s: %s fell %0d times, first at %s, expected %s",
                                 name, names[index], falls[index], show(fall_at[index]), show(fall)));
    endtask

    function automatic realtime first_rise_after(input realtime t);
        realtime rising;
        rising = FIRST_RISE;
        while (rising <= t)
            rising += PERIOD;
        return rising;
    endfunction

    function automatic realtime earlier(input realtime a, input realtime b);
        return (a < b) ? a : b;
    endfunction

    // a release on a rising edge is the timeout, on a falling edge the trip
    function automatic string cause_at(input realtime t, input realtime first_edge);
        int      half_periods;
        realtime offset;
        half_periods = $rtoi($floor((t - first_edge + 0.001) / HALF));
        offset = t - first_edge - half_periods * HALF;
        if (!near(offset, 0.0))
            return "off the clock";
        return (half_periods % 2 == 0) ? "timeout" : "trip";
    endfunction

    function automatic bit outputs_low();
        return {pwr, boost, strobe_en, clk_run, ready} === 5'b00000;
    endfunction

    // one power-down and wake-up
    task automatic wakeup(input string name, input real phase, input real threshold_ns, input bit never_trips,
                          input int trip_mode, input real low_ns, input real high_ns);
        realtime t_en;
        realtime t_fall;
        realtime r1;
        realtime strobe_at;
        realtime release_at;
        realtime ready_at;
        string   cause;
        string   observed;
        int      unknown_before;
        int      changes;

        unknown_before = unknown_outputs;
        carrier.threshold_ns = threshold_ns;
        carrier.never_trips  = never_trips;
        trip_forced = (trip_mode == STUCK);
        trip_force  = 1'b1;
        if (trip_mode == STALE)
            latch.stale_hold = 1'b1;
        clear_record();

        #(low_ns);
        changes = 0;
        for (int i = 0; i < 5; i++)
            changes += rises[i] + falls[i];
        check(changes == 0 && outputs_low(), $sformatf("%s: outputs moved in power-down", name));
        if (trip_mode != NORMAL)
            check(trip === 1'b1, $sformatf("%s: trip not high in power-down", name));

        @(posedge ref_clk);
        #(phase);
        clear_record();
        en = 1'b1;
        t_en = $realtime;
        if (trip_mode == STALE)
            check(trip === 1'b1, $sformatf("%s: trip not high at en", name));

        // expected times, on the gated clock
        r1 = first_rise_after(t_en);
        strobe_at = r1 + PERIOD + HALF;
        release_at = r1 + 4.0 * PERIOD;
        cause = "timeout";
        if (trip_mode == STUCK) begin
            release_at = r1 + 2.0 * PERIOD + HALF;
            cause = "trip";
        end else if (!never_trips) begin
            for (int k = 3; k <= 4; k++)
                if (cause == "timeout" && t_en + threshold_ns < r1 + (k - 1) * PERIOD) begin
                    release_at = r1 + (k - 1) * PERIOD + HALF;
                    cause = "trip";
                end
        end
        ready_at = (cause == "trip") ? release_at + PERIOD + HALF : release_at + 2.0 * PERIOD;

        #(high_ns);
        en = 1'b0;
        t_fall = $realtime;
        #5;

        check_edges(name, 0, t_en, t_fall);
        check_edges(name, 1, t_en, earlier(release_at, t_fall));
        check_edges(name, 2, (strobe_at < t_fall) ? strobe_at : NONE,
                    (strobe_at < t_fall) ? earlier(release_at, t_fall) : NONE);
        check_edges(name, 3, t_en, earlier(ready_at, t_fall));
        check_edges(name, 4, (ready_at < t_fall) ? ready_at : NONE, (ready_at < t_fall) ? t_fall : NONE);

        check(rises[2] == 0 || rise_at[2] > r1 + PERIOD + HALF - 0.001,
              $sformatf("%s: strobe_en rose at %s, before the second falling edge at %s",
                        name, show(rise_at[2]), show(strobe_at)));
        if (release_at < t_fall) begin
            observed = "none";
            if (falls[1] == 1)
                observed = cause_at(fall_at[1], r1);
            check(observed == cause, $sformatf("%s: release by %s at %s, expected %s at %s",
                                               name, observed, show(fall_at[1]), cause, show(release_at)));
        end
        check(outputs_low(), $sformatf("%s: outputs not all low after en fell", name));
        check(unknown_outputs == unknown_before, $sformatf("%s: %0d unknown output samples",
                                                           name, unknown_outputs - unknown_before));
    endtask

    // en low, clk and trip forced unknown or toggling
    task automatic reset_test(input string name);
        logic [3:0] clk_pattern;
        logic [3:0] trip_pattern;
        int         unknown_before;
        int         high_samples;

        clk_pattern  = 4'b10x1;
        trip_pattern = 4'bx01z;
        unknown_before = unknown_outputs;
        high_samples = 0;
        en = 1'b0;
        #20;
        clk_forced  = 1'b1;
        trip_forced = 1'b1;
        for (int i = 0; i < 400; i++) begin
            clk_force  = clk_pattern[i % 4];
            trip_force = trip_pattern[(i / 3) % 4];
            #0.7;
            if (!outputs_low())
                high_samples++;
        end
        clk_force   = 1'b0;
        clk_forced  = 1'b0;
        trip_forced = 1'b0;
        #30;
        check(high_samples == 0, $sformatf("%s: %0d samples with an output not low", name, high_samples));
        check(unknown_outputs == unknown_before, $sformatf("%s: %0d unknown output samples",
                                                           name, unknown_outputs - unknown_before));
    endtask

    initial begin
        clear_record();
        #1;
        en = 1'b0;
        #0.1;
        monitoring = 1'b1;
        check(outputs_low(), "start: outputs not low after en fell");

        for (int k = 0; k < 8; k++)
            wakeup($sformatf("phase %0d", k), (k + 0.5) * 3.125, 55.0, 1'b0, NORMAL, 100.0, 250.0);

        reset_test("reset after active");

        wakeup("stale trip", 7.8125, 70.0, 1'b0, STALE, 150.0, 250.0);
        wakeup("stale trip late phase", 23.4375, 70.0, 1'b0, STALE, 150.0, 250.0);
        wakeup("trip stuck high", 14.0625, 55.0, 1'b0, STUCK, 150.0, 250.0);

        wakeup("en falls before strobe_en", 4.6875, 55.0, 1'b0, NORMAL, 100.0, 30.0);
        wakeup("rise after early fall", 17.1875, 55.0, 1'b0, NORMAL, 20.0, 250.0);
        wakeup("en falls with strobe_en high", 4.6875, 55.0, 1'b0, NORMAL, 100.0, 65.0);
        wakeup("en falls after release", 4.6875, 55.0, 1'b0, NORMAL, 20.0, 100.0);
        wakeup("rise after release fall", 10.9375, 55.0, 1'b0, NORMAL, 20.0, 250.0);
        wakeup("en falls after ready", 4.6875, 55.0, 1'b0, NORMAL, 100.0, 130.0);
        wakeup("rise after ready fall", 20.3125, 55.0, 1'b0, NORMAL, 20.0, 250.0);

        wakeup("never trips", 10.9375, 55.0, 1'b1, NORMAL, 100.0, 250.0);
        wakeup("never trips late phase", 23.4375, 55.0, 1'b1, NORMAL, 100.0, 250.0);
        wakeup("en falls after timeout", 10.9375, 55.0, 1'b1, NORMAL, 100.0, 119.0);
        wakeup("fast carrier", 1.5625, 2.0, 1'b0, NORMAL, 100.0, 250.0);
        wakeup("fast carrier late phase", 23.4375, 2.0, 1'b0, NORMAL, 100.0, 250.0);

        wakeup("active period", 14.0625, 55.0, 1'b0, NORMAL, 100.0, 2000.0);
        wakeup("second wake-up", 14.0625, 55.0, 1'b0, NORMAL, 200.0, 250.0);

        reset_test("reset at the end");

        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    initial begin
        #200000;
        $display("FAIL watchdog at %0.3f ns", $realtime);
        $display("failures = %0d", failed + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

endmodule
