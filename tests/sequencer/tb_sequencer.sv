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
    logic bypass;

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
        .ready(ready),
        .bypass(bypass)
    );

    clock_gate strobe_gate (.clk(clk), .enable(strobe_en), .gated(strobe));
    carrier_model carrier (.pwr(pwr), .boost(boost), .above(above));
    trip_latch latch (.strobe(strobe), .strobe_en(strobe_en), .above(above), .trip(trip_latched));
    assign trip = trip_forced ? trip_force : trip_latched;

    // output record
    string   names [6] = '{"pwr", "boost", "strobe_en", "clk_run", "ready", "bypass"};
    realtime rise_at [6];
    realtime fall_at [6];
    int      rises [6];
    int      falls [6];
    realtime strobe_at;
    int      strobes;

    task automatic clear_record();
        strobe_at = NONE;
        strobes   = 0;
        for (int i = 0; i < 6; i++) begin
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
    always @(bypass)    note(5, bypass);

    always @(posedge strobe) begin
        if (strobes == 0)
            strobe_at = $realtime;
        strobes++;
    end

    // unknown outputs, on every change and every 0.5 ns
    // icarus 13 gives $isunknown of a concatenation as 1, so reduce with xor
    function automatic bit outputs_unknown();
        return (^{pwr, boost, strobe_en, clk_run, ready, bypass}) === 1'bx;
    endfunction

    always @(pwr or boost or strobe_en or clk_run or ready or bypass)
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

    function automatic bit powered_down();
        return {pwr, boost, strobe_en, clk_run, ready, bypass} === 6'b000001;
    endfunction

    realtime en_at;

    // one power-down and wake-up
    task automatic wakeup(input string name, input real phase, input real threshold_ns, input bit never_trips,
                          input int trip_mode, input real low_ns, input real high_ns);
        realtime t_en;
        realtime t_fall;
        realtime r1;
        realtime strobe_en_at;
        realtime first_strobe;
        realtime release_at;
        realtime bypass_at;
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
        for (int i = 0; i < 6; i++)
            changes += rises[i] + falls[i];
        check(changes == 0 && powered_down(), $sformatf("%s: outputs moved in power-down", name));
        if (trip_mode != NORMAL)
            check(trip === 1'b1, $sformatf("%s: trip not high in power-down", name));

        @(posedge ref_clk);
        #(phase);
        clear_record();
        en = 1'b1;
        t_en = $realtime;
        en_at = t_en;
        if (trip_mode == STALE)
            check(trip === 1'b1, $sformatf("%s: trip not high at en", name));

        // expected times, on the gated clock
        // a strobe at the rising edge r1 + (k - 1) period is read on the falling edge after it
        r1 = first_rise_after(t_en);
        strobe_en_at = r1 + HALF;
        first_strobe = r1 + PERIOD;
        release_at = r1 + 4.0 * PERIOD;
        cause = "timeout";
        if (trip_mode == STUCK) begin
            release_at = r1 + PERIOD + HALF;
            cause = "trip";
        end else if (!never_trips) begin
            for (int k = 2; k <= 4; k++)
                if (cause == "timeout" && t_en + threshold_ns < r1 + (k - 1) * PERIOD) begin
                    release_at = r1 + (k - 1) * PERIOD + HALF;
                    cause = "trip";
                end
        end
        // the bypass opens on the next rising edge after the release, and READY on the one after it,
        // except after a timeout, where both come on the next rising edge
        bypass_at = (cause == "trip") ? release_at + HALF : release_at + PERIOD;
        ready_at = (cause == "trip") ? bypass_at + PERIOD : bypass_at;

        #(high_ns);
        en = 1'b0;
        t_fall = $realtime;

        // #0 resumes before the nonblocking updates, so only outputs gated by en itself have moved
        #0;
        check(powered_down(), $sformatf("%s: outputs waited for the flops when en fell", name));
        #5;

        check_edges(name, 0, t_en, t_fall);
        check_edges(name, 1, t_en, earlier(release_at, t_fall));
        check_edges(name, 2, (strobe_en_at < t_fall) ? strobe_en_at : NONE,
                    (strobe_en_at < t_fall) ? earlier(release_at, t_fall) : NONE);
        check_edges(name, 3, t_en, earlier(ready_at, t_fall));
        check_edges(name, 4, (ready_at < t_fall) ? ready_at : NONE, (ready_at < t_fall) ? t_fall : NONE);
        check_edges(name, 5, (bypass_at < t_fall) ? t_fall : NONE, (bypass_at < t_fall) ? bypass_at : NONE);

        if (first_strobe < t_fall)
            check(strobes > 0 && near(strobe_at, first_strobe),
                  $sformatf("%s: first strobe at %s, expected %s", name, show(strobe_at), show(first_strobe)));
        else
            check(strobes == 0, $sformatf("%s: strobe at %s before strobe_en", name, show(strobe_at)));
        if (release_at < t_fall) begin
            observed = "none";
            if (falls[1] == 1)
                observed = cause_at(fall_at[1], r1);
            check(observed == cause, $sformatf("%s: release by %s at %s, expected %s at %s",
                                               name, observed, show(fall_at[1]), cause, show(release_at)));
        end
        check(powered_down(), $sformatf("%s: outputs not in power-down after en fell", name));
        check(unknown_outputs == unknown_before, $sformatf("%s: %0d unknown output samples",
                                                           name, unknown_outputs - unknown_before));
    endtask

    // worst phase, en just after a CLK_REF rising edge and a trip on the first strobe
    task automatic worst_phase(input string name, input real phase);
        realtime reference;

        wakeup(name, phase, 20.0, 1'b0, NORMAL, 100.0, 250.0);
        reference = en_at - phase;
        check(near(rise_at[2] - reference, 37.5), $sformatf("%s: strobe_en %s after the reference edge",
                                                             name, show(rise_at[2] - reference)));
        check(near(strobe_at - reference, 50.0), $sformatf("%s: first strobe %s after the reference edge",
                                                            name, show(strobe_at - reference)));
        check(near(fall_at[1] - reference, 62.5), $sformatf("%s: release %s after the reference edge",
                                                             name, show(fall_at[1] - reference)));
        check(near(fall_at[5] - reference, 75.0), $sformatf("%s: bypass open %s after the reference edge",
                                                             name, show(fall_at[5] - reference)));
        check(near(rise_at[4] - reference, 100.0), $sformatf("%s: ready %s after the reference edge",
                                                              name, show(rise_at[4] - reference)));
    endtask

    // en low, clk and trip forced unknown or toggling
    task automatic reset_test(input string name);
        logic [3:0] clk_pattern;
        logic [3:0] trip_pattern;
        int         unknown_before;
        int         awake_samples;

        clk_pattern  = 4'b10x1;
        trip_pattern = 4'bx01z;
        unknown_before = unknown_outputs;
        awake_samples = 0;
        en = 1'b0;
        #20;
        clk_forced  = 1'b1;
        trip_forced = 1'b1;
        for (int i = 0; i < 400; i++) begin
            clk_force  = clk_pattern[i % 4];
            trip_force = trip_pattern[(i / 3) % 4];
            #0.7;
            if (!powered_down())
                awake_samples++;
        end
        clk_force   = 1'b0;
        clk_forced  = 1'b0;
        trip_forced = 1'b0;
        #30;
        check(awake_samples == 0, $sformatf("%s: %0d samples with an output out of power-down", name, awake_samples));
        check(unknown_outputs == unknown_before, $sformatf("%s: %0d unknown output samples",
                                                           name, unknown_outputs - unknown_before));
    endtask

    real thresholds [4] = '{2.0, 30.0, 55.0, 80.0};
    real sleeps [4]     = '{12.0, 40.0, 150.0, 600.0};

    initial begin
        clear_record();
        #1;
        en = 1'b0;
        #0.1;
        monitoring = 1'b1;
        check(powered_down(), "start: outputs not in power-down after en fell");

        for (int k = 0; k < 8; k++)
            wakeup($sformatf("phase %0d", k), (k + 0.5) * 3.125, 55.0, 1'b0, NORMAL, 100.0, 250.0);

        reset_test("reset after active");

        // phases, carrier growth and sleep lengths
        for (int k = 0; k < 16; k++)
            for (int j = 0; j < 4; j++)
                wakeup($sformatf("phase %0d threshold %0.0f sleep %0.0f", k, thresholds[j], sleeps[(k + j) % 4]),
                       (k + 0.25) * 1.5625, thresholds[j], 1'b0, NORMAL, sleeps[(k + j) % 4], 250.0);

        worst_phase("worst phase", 0.1);
        worst_phase("worst phase, en 1 ps after the edge", 0.001);

        wakeup("stale trip", 7.8125, 70.0, 1'b0, STALE, 150.0, 250.0);
        wakeup("stale trip late phase", 23.4375, 70.0, 1'b0, STALE, 150.0, 250.0);
        wakeup("stale trip early phase", 0.3, 70.0, 1'b0, STALE, 150.0, 250.0);
        wakeup("stale trip, carrier never trips", 14.0625, 55.0, 1'b1, STALE, 150.0, 250.0);
        wakeup("trip stuck high", 14.0625, 55.0, 1'b0, STUCK, 150.0, 250.0);
        wakeup("trip stuck high early phase", 0.3, 55.0, 1'b0, STUCK, 150.0, 250.0);
        wakeup("trip stuck high late phase", 24.7, 55.0, 1'b0, STUCK, 40.0, 250.0);

        wakeup("en falls before strobe_en", 4.6875, 55.0, 1'b0, NORMAL, 100.0, 30.0);
        wakeup("rise after early fall", 17.1875, 55.0, 1'b0, NORMAL, 20.0, 250.0);
        wakeup("en falls with strobe_en high", 4.6875, 55.0, 1'b0, NORMAL, 100.0, 65.0);
        wakeup("en falls after release", 4.6875, 55.0, 1'b0, NORMAL, 20.0, 90.0);
        wakeup("rise after release fall", 10.9375, 55.0, 1'b0, NORMAL, 20.0, 250.0);
        wakeup("en falls after ready", 4.6875, 55.0, 1'b0, NORMAL, 100.0, 160.0);
        wakeup("rise after ready fall", 20.3125, 55.0, 1'b0, NORMAL, 20.0, 250.0);

        // en falls at every point of a sequence, never on a clock edge
        for (int k = 0; k < 45; k++)
            wakeup($sformatf("en falls %0.2f ns after en", 1.37 + 4.0 * k), 7.0, 55.0, 1'b0, NORMAL, 40.0,
                   1.37 + 4.0 * k);
        for (int k = 0; k < 40; k++)
            wakeup($sformatf("never trips, en falls %0.2f ns after en", 1.37 + 4.0 * k), 19.0, 55.0, 1'b1, NORMAL,
                   40.0, 1.37 + 4.0 * k);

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
