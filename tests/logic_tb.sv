`timescale 1ps / 1fs
`default_nettype none

module logic_tb;
    localparam longint TCLK        = 125_000;
    localparam real    START_DELAY = 2000.0;
    localparam int     OVR_LIMIT   = 800;

    // +start=pd_low begins with PD low as well as RST_N; either way RST_N
    // starts low with no event, the hard case for the ring-domain resets
    logic CLK = 0, RST_N = 0, PD = 1, TRIM = 0;
    real  VIN = 0.60;
    wire [10:0] CODE;
    wire        OVR, READY, TRIM_BUSY, TRIM_HI, TRIMMED, TRIM_ERR, PWR_EN, RUN, CKN, CKP;

    ctrl dut (.CLK, .RST_N, .PD, .TRIM, .CKN, .CKP, .CODE, .OVR, .READY,
              .TRIM_BUSY, .TRIM_HI, .TRIMMED, .TRIM_ERR, .PWR_EN, .RUN);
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
        logic [18:0] outputs;
        int count;
        outputs = {CODE, OVR, READY, TRIM_BUSY, TRIM_HI, TRIMMED, TRIM_ERR, PWR_EN, RUN};
        count = 0;
        for (int i = 0; i < 19; i++)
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
    longint window_n [$], window_p [$], closed_n [$], closed_p [$];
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
            closed_n.delete(); closed_p.delete();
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
            closed_n.push_back(edges_n - close_tie_n);
            closed_p.push_back(edges_p - close_tie_p);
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

    // trim arithmetic on the bench's own counts, in exact integers: each sum
    // is a ring's edges from the closing capture of the last dropped
    // conversion to that of the last summed one (sixteen frames), G has 14
    // fractional bits rounded to nearest below 2, and the trimmed code is
    // round(G (32 raw - S_LO) / 32) - 256, halves rounded up, saturated
    localparam int TRIM_CONVERSIONS = 36;
    localparam int SEARCH_EDGES     = 15;

    function automatic longint trim_gain(input longint span);
        longint gain;
        gain = ((64'sd1 <<< 29) + span) / (2 * span);
        if (gain > 32767) gain = 32767;
        return gain;
    endfunction

    function automatic longint trimmed_code(input longint raw, input longint gain, input longint offset);
        longint code;
        code = ((gain * (32 * raw - offset) + (64'sd1 <<< 18)) >>> 19) - 256;
        if (code > 1023)  code = 1023;
        if (code < -1024) code = -1024;
        return code;
    endfunction

    // Gain and S_LO of the trim in force. A tie at either closing capture
    // that bounds a sum leaves the bench more than one candidate sum, and
    // each candidate stays listed.
    bit     trimmed_expected = 0, error_expected = 0;
    longint gains [$], lows [$];

    // what ctrl must report for one window's counts
    function automatic bit agrees(input longint n, input longint p, input int code, input bit ovr);
        bit over, found;
        over  = n > OVR_LIMIT || p > OVR_LIMIT;
        found = 0;
        if (over)
            found = code == ((n > p) ? 1023 : -1024);
        else if (!trimmed_expected)
            found = code == n - p;
        else
            for (int i = 0; i < gains.size(); i++)
                if (code == trimmed_code(n - p, gains[i], lows[i])) found = 1;
        return ovr == over && found;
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

    // trim in progress as the bench follows it: conversions since TRIM_BUSY
    // rose (-1 outside a trim), each of the sums N_LO, P_LO, N_HI and P_HI
    // as the lowest and highest count that the ties allow, and the same sums
    // over the sixteen windows alone, for comparison
    int     trim_index = -1, sum_slot;
    longint sum_least [4], sum_most [4], window_sum [4];
    bit     sum_over, busy_before = 0;
    longint clk_edges = 0, last_summed_edge;
    always @(posedge CLK) clk_edges++;

    // every READY against the window that closed two cycles before it; a
    // READY after a cycle with TRIM_BUSY high belongs to the trim
    int     conversions = 0, ovr_count = 0;
    bit     saw_800 = 0, saw_801 = 0;
    event   converted;
    real    ready_rise = -1;
    longint reported_n, reported_p, close_n, close_p, previous_n = 0, previous_p = 0;
    int     tie_n, tie_p;
    int     collected [$];
    always @(negedge CLK) begin
        if (READY === 1'b1) begin
            check(PWR_EN === 1'b1 && cycle >= 22 && (cycle - 22) % 32 == 0,
                  $sformatf("READY in cycle %0d, PWR_EN %b", cycle, PWR_EN));
            if (window_n.size() == 0) begin
                check(0, "READY with no window closed since power-up");
            end else begin
                reported_n = window_n.pop_front();
                reported_p = window_p.pop_front();
                tie_n = window_tie_n.pop_front();
                tie_p = window_tie_p.pop_front();
                close_n = closed_n.pop_front();
                close_p = closed_p.pop_front();
                check((^{CODE, OVR}) !== 1'bx && acceptable(reported_n, reported_p, tie_n, tie_p, $signed(CODE), OVR),
                      $sformatf("CODE %0d, OVR %b against counts %0d and %0d (%s)", $signed(CODE), OVR,
                                reported_n, reported_p, trimmed_expected ? "trimmed" : "raw"));
                if (OVR) ovr_count++;
                if (reported_n == OVR_LIMIT || reported_p == OVR_LIMIT) saw_800 = 1;
                if (reported_n == OVR_LIMIT + 1 || reported_p == OVR_LIMIT + 1) saw_801 = 1;
                collected.push_back($signed(CODE));

                if (busy_before && trim_index >= 0) begin
                    check(TRIM_BUSY === 1'b1 && TRIM_HI === (trim_index >= 17),
                          $sformatf("trim conversion %0d: TRIM_BUSY %b, TRIM_HI %b", trim_index, TRIM_BUSY, TRIM_HI));
                    check(trim_index < TRIM_CONVERSIONS, $sformatf("trim conversion %0d", trim_index));
                    sum_slot = -1;
                    if (trim_index >= 1 && trim_index < 18)  sum_slot = 0;
                    if (trim_index >= 19 && trim_index < 36) sum_slot = 2;

                    // A sum opens at the closing capture of the last dropped
                    // conversion, where a tie can take one count off it, and
                    // ends at that of the last summed one, where a tie can add one.
                    if (trim_index == 1 || trim_index == 19) begin
                        sum_least[sum_slot]     = -close_n - tie_n % 2;
                        sum_most[sum_slot]      = -close_n;
                        sum_least[sum_slot + 1] = -close_p - tie_p % 2;
                        sum_most[sum_slot + 1]  = -close_p;
                    end else if (sum_slot >= 0) begin
                        window_sum[sum_slot]     += reported_n;
                        window_sum[sum_slot + 1] += reported_p;
                        check(close_n - previous_n < 2047 && close_p - previous_p < 2047,
                              $sformatf("frame counts %0d and %0d within the 11-bit counters",
                                        close_n - previous_n, close_p - previous_p));
                        if (reported_n > OVR_LIMIT || reported_p > OVR_LIMIT) sum_over = 1;
                    end
                    if (trim_index == 17 || trim_index == 35) begin
                        sum_least[sum_slot]     += close_n;
                        sum_most[sum_slot]      += close_n + tie_n % 2;
                        sum_least[sum_slot + 1] += close_p;
                        sum_most[sum_slot + 1]  += close_p + tie_p % 2;
                    end
                    if (trim_index == TRIM_CONVERSIONS - 1) last_summed_edge = clk_edges;
                    trim_index++;
                end
                previous_n = close_n;
                previous_p = close_p;
            end
            conversions++;
            -> converted;
        end
        busy_before = TRIM_BUSY === 1'b1;
    end
    always @(posedge READY) ready_rise = $realtime;
    always @(negedge READY)
        if (ready_rise >= 0 && PWR_EN === 1'b1)
            check($realtime - ready_rise == TCLK, "READY one CLK cycle wide");

    // trim start and end
    bit     start_expected = 0, system_drive = 0, switch_input = 1, flag_checks = 0;
    longint low_delay = 0, switch_delay = 0;
    real    trim_started;
    int     abandoned = 0;
    event   trim_ended;
    always @(posedge TRIM_BUSY) begin
        check(start_expected, "TRIM_BUSY rose with no TRIM edge to start a trim");
        start_expected = 0;
        trim_index = 0;
        for (int i = 0; i < 4; i++) begin
            sum_least[i]  = 0;
            sum_most[i]   = 0;
            window_sum[i] = 0;
        end
        sum_over = 0;
        trim_started = $realtime;
    end

    // the system applies 0.40 V once TRIM_BUSY rises, low_delay late, and
    // 0.80 V once TRIM_HI rises, switch_delay late
    always @(posedge TRIM_BUSY) if (system_drive) begin
        #(low_delay);
        if (TRIM_BUSY === 1'b1) VIN = 0.40;
    end

    always @(posedge TRIM_HI) if (system_drive) begin
        #(switch_delay);
        if (switch_input && TRIM_BUSY === 1'b1) VIN = 0.80;
    end

    // outcome of the last completed trim, for the tests
    bit     last_valid;
    longint last_gain, last_low, last_span;

    longint candidate_gains [$], candidate_lows [$];
    task automatic conclude_trim();
        longint n_lo, p_lo, n_hi, p_hi, rise_n, fall_p, span;
        int     count, valid_count;
        bit     valid;
        count = 0;
        valid_count = 0;
        candidate_gains.delete();
        candidate_lows.delete();
        for (n_lo = sum_least[0]; n_lo <= sum_most[0]; n_lo++)
            for (p_lo = sum_least[1]; p_lo <= sum_most[1]; p_lo++)
                for (n_hi = sum_least[2]; n_hi <= sum_most[2]; n_hi++)
                    for (p_hi = sum_least[3]; p_hi <= sum_most[3]; p_hi++) begin
                        rise_n = n_hi - n_lo;
                        fall_p = p_lo - p_hi;
                        span   = rise_n + fall_p;
                        valid  = !sum_over && rise_n >= 3200 && fall_p >= 3200 && span > 8192 &&
                                 n_lo >= 640 && p_lo >= 640 && n_hi >= 640 && p_hi >= 640;
                        count++;
                        if (valid) begin
                            valid_count++;
                            candidate_gains.push_back(trim_gain(span));
                            candidate_lows.push_back(n_lo - p_lo);
                        end
                        last_span = span;
                    end
        check(valid_count == 0 || valid_count == count, "a tie at a closing capture decides whether the trim passes");
        last_valid = valid_count > 0;
        if (last_valid) begin
            gains.delete();
            lows.delete();
            for (int i = 0; i < candidate_gains.size(); i++) begin
                gains.push_back(candidate_gains[i]);
                lows.push_back(candidate_lows[i]);
            end
            last_gain = gains[0];
            last_low = lows[0];
            trimmed_expected = 1;
            error_expected = 0;
        end else begin
            error_expected = 1;
        end
        $display("trim: N_LO %0d P_LO %0d N_HI %0d P_HI %0d (%0d candidates), D %0d, %s, G %0d/16384, S_LO %0d, %.3f us",
                 sum_least[0], sum_least[1], sum_least[2], sum_least[3], count, last_span,
                 last_valid ? "passed" : "failed", last_valid ? last_gain : 0, last_valid ? last_low : 0,
                 ($realtime - trim_started) * 1e-6);
    endtask

    // The trim ends on its own 15 CLK edges after the READY of its last
    // summed conversion, or at once on PD or RST_N.
    always @(negedge TRIM_BUSY) if (trim_index >= 0) begin
        if (PD === 1'b1 || RST_N !== 1'b1) begin
            abandoned++;
        end else begin
            check(trim_index == TRIM_CONVERSIONS && clk_edges - last_summed_edge == SEARCH_EDGES,
                  $sformatf("trim ended after %0d conversions, %0d CLK edges after the last", trim_index,
                            clk_edges - last_summed_edge));
            conclude_trim();
        end
        trim_index = -1;
        -> trim_ended;
    end

    always @(negedge RST_N) begin
        trimmed_expected = 0;
        error_expected = 0;
        gains.delete();
        lows.delete();
    end

    always @(negedge CLK) if (flag_checks) begin
        check(TRIMMED === trimmed_expected && TRIM_ERR === error_expected,
              $sformatf("TRIMMED %b, TRIM_ERR %b, expected %b and %b", TRIMMED, TRIM_ERR, trimmed_expected, error_expected));
        check(TRIM_BUSY === (trim_index >= 0), $sformatf("TRIM_BUSY %b, trim conversion %0d", TRIM_BUSY, trim_index));
        check(TRIM_BUSY === 1'b1 || TRIM_HI === 1'b0, "TRIM_HI low outside a trim");
    end

    // the model's states: clamped low while off, held high while RUN is low,
    // and its first edge after RUN the start delay and its own start phase
    // late, to the model's 1 fs step
    real run_rise = -1;
    always @(posedge RUN) run_rise = $realtime;
    function automatic bit on_time(input real start_phase, input real frequency);
        real late;
        late = $realtime - run_rise - START_DELAY - start_phase / frequency * 1e12;
        return late < 0.002 && late > -0.002;
    endfunction
    always @(negedge CLK)
        if (PWR_EN !== 1'b1) check(CKN === 1'b0 && CKP === 1'b0, "ring clocks low while PWR_EN is low");
    bit started_n = 0, started_p = 0;
    always @(posedge RUN) {started_n, started_p} = 2'b00;
    always @(negedge CKN) if (PWR_EN === 1'b1) begin
        check(RUN === 1'b1, "CKN falls only while RUN is high");
        if (!started_n) check(on_time(model.ring_n.start_phase, model.ring_n.frequency(VIN)),
                              "CKN starts at the start delay after RUN");
        started_n = 1;
    end
    always @(negedge CKP) if (PWR_EN === 1'b1) begin
        check(RUN === 1'b1, "CKP falls only while RUN is high");
        if (!started_p) check(on_time(model.ring_p.start_phase, model.ring_p.frequency(VIN)),
                              "CKP starts at the start delay after RUN");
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

    // trim requests, raised just after a falling CLK edge
    task automatic raise_trim(input bit starts);
        @(negedge CLK);
        start_expected = starts;
        TRIM = 1;
        repeat (2) @(posedge CLK);
        #1;
        if (starts) begin
            check(TRIM_BUSY === 1'b0, "no trim two CLK edges after TRIM rose");
            @(posedge CLK);
            #1;
            check(TRIM_BUSY === 1'b1 && TRIM_HI === 1'b0, "TRIM_BUSY three CLK edges after TRIM rose, TRIM_HI low");
        end else begin
            repeat (2) @(posedge CLK);
        end
        start_expected = 0;
    endtask

    task automatic wait_trim(input int index);
        while (trim_index >= 0 && trim_index < index) @(negedge CLK);
    endtask

    task automatic run_trim();
        raise_trim(1);
        TRIM = 0;
        wait_trim(TRIM_CONVERSIONS + 1);
    endtask

    // rings of three corners, cubics with curvature; spans of 348.5, 549.4
    // and 748.8 codes over 0.40 to 0.80 V
    task automatic corner_rings(input string corner);
        if (corner == "slow") begin
            model.ring_n.set_cubic(80e6, 230e6, 40e6, -60e6);
            model.ring_p.set_cubic(78e6, -210e6, 45e6, 50e6);
        end else if (corner == "tt") begin
            model.ring_n.set_cubic(130e6, 362e6, 30e6, -100e6);
            model.ring_p.set_cubic(122e6, -332e6, 20e6, 80e6);
        end else begin
            model.ring_n.set_cubic(186e6, 480e6, 60e6, -200e6);
            model.ring_p.set_cubic(180e6, -470e6, 50e6, 150e6);
        end
    endtask

    // mean of 16 trimmed codes at one input, set just after a READY
    task automatic trimmed_mean(input real vin, input int target, input string name);
        real mean;
        VIN = vin;
        collected.delete();
        convert(16);
        mean = 0.0;
        for (int i = 0; i < 16; i++) mean += collected[i] / 16.0;
        check(mean >= target - 1.0 && mean <= target + 1.0,
              $sformatf("%s: mean of 16 trimmed codes at %.2f V is %.3f", name, vin, mean));
        $display("trim %s: mean of 16 trimmed codes at %.2f V %.3f", name, vin, mean);
    endtask

    // The nine points against the line from -256 at 0.40 V to +256 at
    // 0.80 V. With x = VIN - 0.60 V the difference's departure from its
    // chord is dc2 (x^2 - 0.04) + dc3 (x^3 - 0.04 x), at most
    // 0.04 |dc2| + 0.00308 |dc3|, and the trimmed code carries it times 2 us
    // times G. One window adds under 2 raw counts of quantisation, and half a
    // count more covers the rings' jitter (about 0.3 at 5 ps per period, six
    // sigma, both rings). Each end point may sit 1 LSB off, and the rounding
    // adds half an LSB.
    task automatic trimmed_line(input string name);
        real dk, dc2, dc3, span, gain, chord, tolerance, deviation, worst;
        dk   = model.ring_n.k - model.ring_p.k;
        dc2  = model.ring_n.c2 - model.ring_p.c2;
        dc3  = model.ring_n.c3 - model.ring_p.c3;
        span = 2e-6 * (0.4 * dk + 0.016 * dc3);
        gain = 512.0 / span;
        chord = 0.04 * (dc2 < 0 ? -dc2 : dc2) + 0.00308 * (dc3 < 0 ? -dc3 : dc3);
        tolerance = gain * (2e-6 * chord + 2.5) + 1.5;
        worst = 0.0;
        for (int i = 0; i < 9; i++) begin
            VIN = 0.40 + 0.05 * i;
            collected.delete();
            convert(1);
            deviation = collected[0] - (-256.0 + 64.0 * i);
            check(deviation <= tolerance && deviation >= -tolerance,
                  $sformatf("%s: trimmed code %0d at %.2f V, %.2f from the line, tolerance %.2f",
                            name, collected[0], VIN, deviation, tolerance));
            if (deviation > worst || -deviation > worst) worst = deviation < 0 ? -deviation : deviation;
        end
        $display("trim %s: nine points within %.2f of the line, tolerance %.2f", name, worst, tolerance);
    endtask

    task automatic known_trim(input string corner);
        corner_rings(corner);
        run_trim();
        check(last_valid && TRIMMED === 1'b1 && TRIM_ERR === 1'b0, {corner, ": trim passes"});
        convert(1);
        trimmed_mean(0.40, -256, corner);
        trimmed_mean(0.80, 256, corner);
        trimmed_line(corner);
    endtask

    // The last trim's sums against sixteen frames (64 us) of each ring at
    // 0.40 V and 0.80 V. Each sum carries one truncation, and with jitter
    // the phase walks about 0.1 period rms over the sum.
    function automatic real sum_departure(input int slot);
        real frequency;
        frequency = (slot % 2) ? model.ring_p.frequency(slot < 2 ? 0.40 : 0.80)
                               : model.ring_n.frequency(slot < 2 ? 0.40 : 0.80);
        return 0.5 * (sum_least[slot] + sum_most[slot]) - 16 * 32 * TCLK * 1e-12 * frequency;
    endfunction

    function automatic bit steady_sums(input real tolerance);
        bit steady;
        steady = 1;
        for (int i = 0; i < 4; i++)
            if (sum_departure(i) > tolerance || sum_departure(i) < -tolerance) steady = 0;
        return steady;
    endfunction

    // a trim with the input switched late, low_delay after TRIM_BUSY or
    // switch_delay after TRIM_HI
    task automatic late_trim(input string name, input bit in_time, input bit low);
        run_trim();
        convert(1);
        $display("trim %s: sums from 64 us of steady rings %+.1f %+.1f %+.1f %+.1f", name,
                 sum_departure(0), sum_departure(1), sum_departure(2), sum_departure(3));
        if (in_time) begin
            check(last_valid && TRIMMED === 1'b1 && steady_sums(2.0), {name, ": trim passes on steady sums"});
            trimmed_mean(low ? 0.40 : 0.80, low ? -256 : 256, name);
        end else begin
            check(!steady_sums(2.0), {name, ": the first summed frame reads the earlier input"});
        end
    endtask

    // a trim that must fail and leave the earlier one (or none) in force
    task automatic failing_trim(input string what);
        bit trimmed_before;
        trimmed_before = trimmed_expected;
        run_trim();
        check(!last_valid, {what, ": the bench's own arithmetic rejects the trim"});
        check(TRIM_ERR === 1'b1 && TRIMMED === trimmed_before && TRIM_BUSY === 1'b0,
              $sformatf("%s: TRIM_ERR %b, TRIMMED %b, TRIM_BUSY %b", what, TRIM_ERR, TRIMMED, TRIM_BUSY));
        convert(2);
    endtask

    // one ring at 450 MHz for one summed conversion of a trim
    task automatic over_range_trim(input bit ring_p, input int index, input string what);
        raise_trim(1);
        TRIM = 0;
        wait_trim(index);
        if (ring_p) model.ring_p.force_hz = 450e6;
        else        model.ring_n.force_hz = 450e6;
        wait_trim(index + 1);
        model.ring_n.force_hz = 0.0;
        model.ring_p.force_hz = 0.0;
        wait_trim(TRIM_CONVERSIONS + 1);
        check(!last_valid && TRIM_ERR === 1'b1 && TRIMMED === 1'b1, what);
        convert(1);
    endtask

    // PD or RST_N during a trim, once it has reached a given conversion and
    // some CLK edges more
    task automatic interrupted_trim(input bit use_reset, input int index, input int edges, input string phase);
        bit    trimmed_before, error_before;
        string name;
        name = use_reset ? "RST_N" : "PD";
        raise_trim(1);
        TRIM = 0;
        wait_trim(index);
        repeat (edges) @(posedge CLK);
        #7000;
        check(trim_index >= 0, {name, " while ", phase, ": trim running"});
        trimmed_before = TRIMMED;
        error_before = TRIM_ERR;
        if (use_reset) RST_N = 0; else PD = 1;
        #1;
        check(TRIM_BUSY === 1'b0 && TRIM_HI === 1'b0 && trim_index < 0,
              $sformatf("%s while %s: TRIM_BUSY %b, TRIM_HI %b", name, phase, TRIM_BUSY, TRIM_HI));
        if (use_reset)
            check(TRIMMED === 1'b0 && TRIM_ERR === 1'b0, {name, " while ", phase, ": trim cleared"});
        else
            check(TRIMMED === trimmed_before && TRIM_ERR === error_before, {name, " while ", phase, ": flags kept"});
        repeat (3) @(posedge CLK);
        #5000;
        if (use_reset) RST_N = 1; else PD = 0;
        @(posedge PWR_EN);
        convert(2);
    endtask

    task automatic power_cycle();
        #5000;
        PD = 1;
        repeat (3) @(posedge CLK);
        #5000;
        PD = 0;
        @(posedge PWR_EN);
        convert(2);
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

        // trim; the system applies 0.40 V while TRIM_HI is low, 0.80 V while high
        flag_checks = 1;
        system_drive = 1;
        model.set_noise(5e-12, 11);

        // N ring under its 20-count floor, no earlier trim
        corner_rings("fast");
        model.ring_n.force_hz = 5e6;
        failing_trim("N ring at 10 counts a window, no earlier trim");
        model.ring_n.force_hz = 0.0;
        check(TRIMMED === 1'b0, "raw code after a failed first trim");

        // known answers; the first also clears TRIM_ERR
        known_trim("slow");
        known_trim("tt");
        known_trim("fast");

        // The N ring at 179.5 periods a window at 0.40 V and 400.5 at 0.80 V
        // runs a whole number of periods per frame, so its phase at the
        // captures stands still and sixteen window counts all truncate alike.
        // Without jitter each frame sum must be exact to one count at any
        // starting phase.
        model.set_noise(0.0, 1);
        model.ring_n.set_cubic(145e6, 276.25e6, 0.0, 0.0);
        model.ring_p.set_cubic(122e6, -332e6, 20e6, 80e6);
        VIN = 0.40;
        for (int i = 0; i < 4; i++) begin
            model.ring_n.start_phase = 0.25 * i;
            power_cycle();
            run_trim();
            check(last_valid && steady_sums(1.0),
                  $sformatf("N at 179.5 a window, start phase %.2f: N_LO %0d, N_HI %0d against 5744 and 12816",
                            0.25 * i, sum_least[0], sum_least[2]));
            $display("trim N at 179.5 a window, start phase %.2f: N_LO %0d, N_HI %0d; windows alone %0d and %0d against 2872 and 6408",
                     0.25 * i, sum_least[0], sum_least[2], window_sum[0], window_sum[2]);
        end
        model.ring_n.start_phase = 0.0;
        convert(1);
        trimmed_mean(0.40, -256, "N at 179.5 a window");
        trimmed_mean(0.80, 256, "N at 179.5 a window");
        model.set_noise(5e-12, 11);

        // failures with the fast trim in force. The stopped ring only runs
        // again after a power cycle, which keeps the trim.
        model.ring_p.force_hz = 1.0;
        failing_trim("P ring stopped");
        model.ring_p.force_hz = 0.0;
        power_cycle();

        model.ring_n.set_cubic(122e6, -332e6, 20e6, 80e6);
        model.ring_p.set_cubic(130e6, 362e6, 30e6, -100e6);
        failing_trim("rings exchanged");

        corner_rings("tt");
        switch_input = 0;
        failing_trim("input never switched");
        switch_input = 1;

        over_range_trim(0, 8, "OVR in the low sum fails the trim");
        over_range_trim(1, 30, "OVR in the high sum fails the trim");

        // spans of 240 codes, each ring 120; then N 90 and P 300 (D 12480);
        // then N at 8 counts a window at 0.40 V, rising by 112
        model.ring_n.set_cubic(100e6, 150e6, 10e6, 0.0);
        model.ring_p.set_cubic(100e6, -150e6, 10e6, 0.0);
        failing_trim("span of 240 codes");
        model.ring_n.set_cubic(100e6, 112.5e6, 10e6, 0.0);
        model.ring_p.set_cubic(100e6, -375e6, 10e6, 0.0);
        failing_trim("N ring spanning 90 codes");
        model.ring_n.set_cubic(32e6, 140e6, 0.0, 0.0);
        model.ring_p.set_cubic(122e6, -332e6, 20e6, 80e6);
        failing_trim("N ring at 8 counts a window at 0.40 V");

        // PD at each phase of a trim, with TRIMMED and TRIM_ERR both high
        corner_rings("tt");
        check(TRIMMED === 1'b1 && TRIM_ERR === 1'b1, "TRIMMED and TRIM_ERR both high before PD");
        interrupted_trim(0, 0, 4, "dropping");
        interrupted_trim(0, 6, 20, "summing low");
        interrupted_trim(0, 18, 20, "dropping high");
        interrupted_trim(0, 27, 20, "summing high");
        interrupted_trim(0, TRIM_CONVERSIONS, 7, "searching");

        // a TRIM level held over PD, and one raised during PD, start nothing
        raise_trim(1);
        wait_trim(TRIM_CONVERSIONS + 1);
        check(TRIMMED === 1'b1 && TRIM_ERR === 1'b0, "trim with TRIM held high passes, TRIM_ERR cleared");
        power_cycle();
        convert(1);
        TRIM = 0;
        PD = 1;
        repeat (2) @(posedge CLK);
        TRIM = 1;
        repeat (4) @(posedge CLK);
        PD = 0;
        @(posedge PWR_EN);
        convert(2);
        TRIM = 0;

        // Late switches. Each sum opens at the closing capture of the second
        // dropped conversion at its input, 62 CLK cycles after TRIM_HI rises
        // and 31 to 62 after TRIM_BUSY does, and a switch before it gives
        // the trim of a switch at once. A switch after it leaves the start of
        // the first summed frame at the earlier input; ctrl cannot tell that
        // from a slower corner, so the bench checks only that ctrl's result
        // follows the counts it saw. The model keeps each half period at the
        // frequency where it began, so the switches just before a capture
        // come 20 ns (over two of the slowest half periods) ahead of it.
        switch_delay = 20 * TCLK;
        known_trim("tt");
        switch_delay = 54 * TCLK;
        late_trim("switched in the second dropped window", 1, 0);
        switch_delay = 62 * TCLK - 20_000;
        late_trim("switched 20 ns before the high sum opens", 1, 0);
        switch_delay = 63 * TCLK;
        late_trim("switched a cycle after the high sum opens", 0, 0);
        switch_delay = 86 * TCLK;
        run_trim();
        convert(1);
        VIN = 0.80;
        collected.delete();
        convert(16);
        begin
            real mean;
            mean = 0.0;
            foreach (collected[i]) mean += collected[i] / 16.0;
            $display("trim switched in the first summed window: %s, mean of 16 trimmed codes at 0.80 V %.3f",
                     last_valid ? "passed" : "failed", mean);
        end
        switch_delay = 0;

        // 0.40 V late, with TRIM_BUSY raised in cycle 21 just after a window
        // closed, so that the low sum opens 31 cycles later
        VIN = 0.80;
        low_delay = 31 * TCLK - 20_000;
        while (!(PWR_EN === 1'b1 && phase(cycle + 1) == 18)) @(negedge CLK);
        late_trim("0.40 V 20 ns before the low sum opens", 1, 1);
        VIN = 0.80;
        low_delay = 32 * TCLK;
        while (!(PWR_EN === 1'b1 && phase(cycle + 1) == 18)) @(negedge CLK);
        late_trim("0.40 V a cycle after the low sum opens", 0, 1);
        low_delay = 0;

        // a TRIM edge during a trim is ignored
        raise_trim(1);
        TRIM = 0;
        wait_trim(10);
        raise_trim(0);
        TRIM = 0;
        wait_trim(TRIM_CONVERSIONS + 1);
        check(last_valid && TRIMMED === 1'b1, "trim with a second TRIM edge passes");
        convert(2);

        // RST_N at each phase clears the trim
        interrupted_trim(1, 0, 4, "dropping");
        interrupted_trim(1, 6, 20, "summing low");
        interrupted_trim(1, 18, 20, "dropping high");
        interrupted_trim(1, 27, 20, "summing high");
        run_trim();
        convert(1);
        interrupted_trim(1, TRIM_CONVERSIONS, 7, "searching");
        check(abandoned == 10, $sformatf("%0d trims abandoned", abandoned));

        // a TRIM level held over the release of RST_N starts nothing
        #5000;
        RST_N = 0;
        repeat (2) @(posedge CLK);
        TRIM = 1;
        repeat (2) @(posedge CLK);
        #5000;
        RST_N = 1;
        @(posedge PWR_EN);
        convert(2);
        TRIM = 0;
        system_drive = 0;
        model.set_noise(0.0, 1);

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
        #(40_000_000_000);
        $fatal(1, "logic_tb: time-out");
    end
endmodule

`default_nettype wire
