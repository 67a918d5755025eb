`timescale 1ps / 1fs
`default_nettype none

module logic_tb;
    localparam longint TCLK        = 125_000;
    localparam real    START_DELAY = 2000.0;
    localparam int     OVR_LIMIT   = 800;

    // +start=pd_low begins with PD low as well as RST_N; either way RST_N
    // starts low with no event, the hard case for the ring-domain resets
    logic CLK = 0, RST_N = 0, PD = 1;
    real  VIN = 0.60;
    wire [10:0] CODE;
    wire        OVR, READY, PWR_EN, RUN, CKN, CKP;

    ctrl dut (.CLK, .RST_N, .PD, .TRIM(1'b0), .CKN, .CKP, .CODE, .OVR, .READY,
              .TRIM_BUSY(), .TRIM_HI(), .TRIMMED(), .TRIM_ERR(), .PWR_EN, .RUN);
    ludix_model #(.START_DELAY(START_DELAY * 1e-12)) model (.PWR_EN, .RUN, .VIN, .CKN, .CKP);

    always #(TCLK / 2) CLK = ~CLK;

    int passed = 0, failed = 0, reset_unknowns = 0;
    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            if (failed <= 40) $display("FAIL at %0t ps: %s", $realtime, what);
        end
    endtask

    function automatic int unknown_outputs();
        logic [14:0] outputs;
        int count;
        outputs = {CODE, OVR, READY, PWR_EN, RUN};
        count = 0;
        for (int i = 0; i < 15; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count = count + 1;
        return count;
    endfunction

    // rising edges of each ring and the time of the last two
    longint edges_n = 0, edges_p = 0;
    real    last_n = -1, last_p = -1, before_n = -1, before_p = -1;
    always @(posedge CKN) begin edges_n++; before_n = last_n; last_n = $realtime; end
    always @(posedge CKP) begin edges_p++; before_p = last_p; last_p = $realtime; end

    // windows between the capture edges of cycles 4 and 20, every 32 cycles;
    // a ring edge at a capture instant may fall on either side of it
    int     cycle = 0;
    bit     steady = 0;
    longint open_n, open_p;
    bit     open_tie_n, open_tie_p;
    real    first_n, first_p, opened;
    longint window_n [$], window_p [$];
    int     window_tie_n [$], window_tie_p [$];

    function automatic real edge_timed(input longint count, input real first, input real last);
        if (count < 2) return 0.0;
        return (count - 1) / ((last - first) * 1e-12);
    endfunction

    task automatic check_frequency(input string ring, input real measured, input real expected);
        check(measured > 0.0 && (measured - expected) / expected < 1e-6 && (expected - measured) / expected < 1e-6,
              $sformatf("ring %s at %.6g Hz, its cubic gives %.6g Hz (VIN %.4f V)", ring, measured, expected, VIN));
    endtask

    always @(posedge CLK) begin
        // PWR_EN rises just after the edge that starts cycle 0, so this block
        // still reads it low there and cycle holds k from edge k on
        if (PWR_EN !== 1'b1) begin
            cycle = 0;
            window_n.delete(); window_p.delete();
            window_tie_n.delete(); window_tie_p.delete();
        end else begin
            cycle = cycle + 1;
        end

        if (cycle >= 4 && (cycle - 4) % 32 == 0) begin
            open_tie_n = (last_n == $realtime);
            open_tie_p = (last_p == $realtime);
            open_n = edges_n - open_tie_n;
            open_p = edges_p - open_tie_p;
            first_n = -1;
            first_p = -1;
            opened = $realtime;
        end
        if (cycle >= 4 && (cycle - 20) % 32 == 0) begin
            bit close_tie_n, close_tie_p;
            longint count_n, count_p;
            close_tie_n = (last_n == $realtime);
            close_tie_p = (last_p == $realtime);
            count_n = edges_n - close_tie_n - open_n;
            count_p = edges_p - close_tie_p - open_p;
            window_n.push_back(count_n);
            window_p.push_back(count_p);
            window_tie_n.push_back({open_tie_n, close_tie_n});
            window_tie_p.push_back({open_tie_p, close_tie_p});
            if (steady) begin
                check_frequency("N", edge_timed(count_n, first_n, close_tie_n ? before_n : last_n),
                                model.ring_n.frequency(VIN));
                check_frequency("P", edge_timed(count_p, first_p, close_tie_p ? before_p : last_p),
                                model.ring_p.frequency(VIN));
            end
        end
    end
    always @(posedge CKN) if (first_n < 0 && $realtime > opened) first_n = $realtime;
    always @(posedge CKP) if (first_p < 0 && $realtime > opened) first_p = $realtime;

    // what ctrl must report for one window's counts
    function automatic bit agrees(input longint n, input longint p, input int code, input bit ovr);
        bit over;
        int expected;
        over = n > OVR_LIMIT || p > OVR_LIMIT;
        if (!over)        expected = n - p;
        else if (n > p)   expected = 1023;
        else              expected = -1024;
        return ovr == over && code == expected;
    endfunction

    // A tie at the opening capture can take one count off the window, and a
    // tie at the closing capture can add one.
    function automatic bit acceptable(input longint n, input longint p, input int tie_n, input int tie_p,
                                      input int code, input bit ovr);
        bit found;
        found = 0;
        for (int dn = -1; dn <= 1; dn++)
            for (int dp = -1; dp <= 1; dp++)
                if ((dn == 0 || (dn < 0 && tie_n[1]) || (dn > 0 && tie_n[0])) &&
                    (dp == 0 || (dp < 0 && tie_p[1]) || (dp > 0 && tie_p[0])) &&
                    agrees(n + dn, p + dp, code, ovr))
                    found = 1;
        return found;
    endfunction

    // every READY against the window that closed two cycles before it
    int     conversions = 0, ovr_count = 0;
    bit     saw_800 = 0, saw_801 = 0;
    event   converted;
    real    ready_rise = -1;
    longint reported_n, reported_p;
    int     tie_n, tie_p;
    always @(negedge CLK) if (READY === 1'b1) begin
        check(PWR_EN === 1'b1 && cycle >= 22 && (cycle - 22) % 32 == 0,
              $sformatf("READY in cycle %0d, PWR_EN %b", cycle, PWR_EN));
        if (window_n.size() == 0) begin
            check(0, "READY with no window closed since power-up");
        end else begin
            reported_n = window_n.pop_front();
            reported_p = window_p.pop_front();
            tie_n = window_tie_n.pop_front();
            tie_p = window_tie_p.pop_front();
            check((^{CODE, OVR}) !== 1'bx && acceptable(reported_n, reported_p, tie_n, tie_p, $signed(CODE), OVR),
                  $sformatf("CODE %0d, OVR %b against counts %0d and %0d", $signed(CODE), OVR, reported_n, reported_p));
            if (OVR) ovr_count++;
            if (reported_n == OVR_LIMIT || reported_p == OVR_LIMIT) saw_800 = 1;
            if (reported_n == OVR_LIMIT + 1 || reported_p == OVR_LIMIT + 1) saw_801 = 1;
        end
        conversions++;
        -> converted;
    end
    always @(posedge READY) ready_rise = $realtime;
    always @(negedge READY)
        if (ready_rise >= 0 && PWR_EN === 1'b1)
            check($realtime - ready_rise == TCLK, "READY one CLK cycle wide");

    // the model's states: clamped low while off, held high while RUN is low,
    // and its first edge after RUN exactly the start delay late
    real run_rise = -1;
    always @(posedge RUN) run_rise = $realtime;
    always @(negedge CLK)
        if (PWR_EN !== 1'b1) check(CKN === 1'b0 && CKP === 1'b0, "ring clocks low while PWR_EN is low");
    bit started_n = 0, started_p = 0;
    always @(posedge RUN) {started_n, started_p} = 2'b00;
    always @(negedge CKN) if (PWR_EN === 1'b1) begin
        check(RUN === 1'b1, "CKN falls only while RUN is high");
        if (!started_n) check($realtime - run_rise == START_DELAY, "CKN starts at the start delay after RUN");
        started_n = 1;
    end
    always @(negedge CKP) if (PWR_EN === 1'b1) begin
        check(RUN === 1'b1, "CKP falls only while RUN is high");
        if (!started_p) check($realtime - run_rise == START_DELAY, "CKP starts at the start delay after RUN");
        started_p = 1;
    end

    // conversions
    task automatic convert(input int count);
        int target;
        target = conversions + count;
        while (conversions < target) @(converted);
    endtask

    task automatic inputs_between(input real from, input real to, input int count);
        steady = 1;
        for (int i = 0; i < count; i++) begin
            VIN = from + (to - from) * i / (count - 1);
            convert(2);
        end
        steady = 0;
    endtask

    task automatic forced(input real fn, input real fp, input int count);
        model.ring_n.force_hz = fn;
        model.ring_p.force_hz = fp;
        steady = 1;
        convert(count);
        steady = 0;
        model.ring_n.force_hz = 0.0;
        model.ring_p.force_hz = 0.0;
    endtask

    // swept and sine inputs, stepped every nanosecond
    task automatic sweep(input real from, input real to, input longint duration);
        real start;
        start = $realtime;
        while ($realtime - start < duration) begin
            VIN = from + (to - from) * ($realtime - start) / duration;
            #1000;
        end
    endtask

    task automatic sine(input real amplitude, input real frequency, input longint duration);
        real start;
        start = $realtime;
        while ($realtime - start < duration) begin
            VIN = 0.60 + amplitude * $sin(2.0 * 3.14159265358979 * frequency * ($realtime - start) * 1e-12);
            #1000;
        end
        VIN = 0.60;
    endtask

    function automatic int phase(input int count);
        return (count < 36) ? count : 4 + (count - 4) % 32;
    endfunction

    // A pulse of RST_N or PD at a given cycle and offset. Outputs must drop
    // at once, the sequence must start again from cycle 0 and the first
    // READY must carry the new window's code.
    task automatic interrupt(input bit use_reset, input int at_cycle, input longint offset,
                             input int held_cycles, input longint release_offset);
        int     edges;
        string  name;
        name = use_reset ? "RST_N" : "PD";
        // cycles 0 to 3 come only after a power-up
        if (at_cycle < 4) begin
            PD = 1;
            #20_000;
            PD = 0;
        end
        if (at_cycle == 0) begin
            @(posedge PWR_EN);
        end else begin
            while (!(PWR_EN === 1'b1 && phase(cycle + 1) == at_cycle)) @(negedge CLK);
            @(posedge CLK);
        end
        #(offset);
        if (use_reset) RST_N = 0; else PD = 1;
        #1;
        check(PWR_EN === 1'b0 && RUN === 1'b0 && READY === 1'b0,
              $sformatf("%s in cycle %0d: off at once", name, at_cycle));
        repeat (held_cycles) @(posedge CLK);
        @(posedge CLK);
        #(release_offset);
        if (use_reset) RST_N = 1; else PD = 0;

        edges = 0;
        while (PWR_EN !== 1'b1) begin
            @(posedge CLK);
            edges++;
            #1;
        end
        check(edges == 2 || (release_offset == 0 && edges == 3),
              $sformatf("%s released at %0d ps: PWR_EN after %0d CLK edges", name, release_offset, edges));
        @(negedge CLK); check(RUN === 1'b0, "RUN low in cycle 0");
        @(negedge CLK); check(RUN === 1'b0, "RUN low in cycle 1");
        @(negedge CLK); check(RUN === 1'b1, "RUN high in cycle 2");
        reset_unknowns += unknown_outputs();
        convert(1);
        check(cycle == 22, $sformatf("first READY after %s in cycle %0d", name, cycle));
    endtask

    longint offsets [5] = '{0, 1, 40_000, TCLK / 2, TCLK - 1};
    string  start;
    initial begin
        model.ring_n.set_cubic(130e6, 362e6, 0.0, -100e6);
        model.ring_p.set_cubic(122e6, -332e6, 0.0, 80e6);
        if (!$value$plusargs("start=%s", start)) start = "pd_high";
        if (start == "pd_low") PD = 0;

        // reset from time 0, first with the rings stopped
        repeat (2) @(posedge CLK);
        #1000;
        reset_unknowns += unknown_outputs();
        check(PWR_EN === 1'b0 && RUN === 1'b0 && READY === 1'b0, "off in reset");
        #(TCLK / 3);
        RST_N = 1;
        if (start != "pd_low") begin
            repeat (4) @(posedge CLK);
            #1000;
            reset_unknowns += unknown_outputs();
            check(PWR_EN === 1'b0 && RUN === 1'b0, "off while PD is high");
            PD = 0;
        end
        while (conversions < 2) begin
            @(negedge CLK);
            #1;
            reset_unknowns += unknown_outputs();
        end

        // fixed inputs across the range and beyond it
        inputs_between(0.40, 0.80, 9);
        inputs_between(0.30, 0.90, 3);

        // swept inputs, with and without jitter
        fork
            sweep(0.40, 0.80, 8 * 32 * TCLK);
            convert(8);
        join
        model.set_noise(10e-12, 7);
        fork
            sine(0.20, 10e3, 10 * 32 * TCLK);
            convert(10);
        join
        model.set_noise(0.0, 1);

        // rings forced to or beyond 400 MHz
        forced(600e6, 0.0, 2);
        forced(0.0, 600e6, 2);
        forced(600e6, 600e6, 2);
        forced(1000e6, 999e6, 2);
        foreach (offsets[i]) begin
            real above;
            above = 399.9e6 + i * 0.1e6;
            forced(above, 0.0, 2);
            forced(0.0, above, 2);
        end
        forced(400.5e6, 400.0e6, 2);
        check(ovr_count >= 8 && saw_800 && saw_801,
              $sformatf("%0d conversions over the range, counts of 800 and 801 seen: %b %b", ovr_count, saw_800, saw_801));

        // PD and RST_N at every cycle of the sequence
        for (int c = 0; c < 36; c++) begin
            interrupt(0, c, offsets[c % 5], c % 4, offsets[(c + 2) % 5]);
            interrupt(1, c, offsets[(c + 1) % 5], (c + 1) % 4, offsets[(c + 3) % 5]);
        end

        // power-down through the whole of a window
        VIN = 0.45;
        interrupt(0, 12, 5000, 40, 60_000);
        convert(2);

        // reset while running
        #(5 * TCLK + 3000);
        RST_N = 0;
        #1;
        reset_unknowns += unknown_outputs();
        check(PWR_EN === 1'b0 && RUN === 1'b0 && READY === 1'b0, "RST_N low while running: off at once");
        repeat (3) @(posedge CLK);
        #1000;
        reset_unknowns += unknown_outputs();

        check(conversions >= 150, $sformatf("%0d conversions checked", conversions));
        $display("logic_tb: %0d of %0d checks passed", passed, passed + failed);
        $display("logic_tb: %0d output bits unknown after reset", reset_unknowns);
        if (failed) $fatal(1, "logic_tb failed");
        $finish;
    end

    initial begin
        #(20_000_000_000);
        $fatal(1, "logic_tb: time-out");
    end
endmodule

`default_nettype wire
