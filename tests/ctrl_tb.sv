`timescale 1ps / 1ps
`default_nettype none

module ctrl_tb;
    localparam longint TCLK = 125_000;

    // RST_N starts low with no event, the hard case for the ring-domain resets
    logic CLK = 0, RST_N = 0, PD = 1, CKN = 0, CKP = 0;
    wire [10:0] CODE;
    wire        OVR, READY, PWR_EN, RUN;

    ctrl dut (.CLK, .RST_N, .PD, .TRIM(1'b0), .CKN, .CKP, .CODE, .OVR, .READY,
              .TRIM_BUSY(), .TRIM_HI(), .TRIMMED(), .TRIM_ERR(), .PWR_EN, .RUN);

    int passed = 0, failed = 0;
    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    always #(TCLK / 2) CLK = ~CLK;

    // ideal rings, running only while RUN is high (half periods in ps, 0 stops a ring)
    longint half_n = 5000, half_p = 5000;
    longint phase_n = 1234, phase_p = 777;
    initial forever begin
        wait (RUN === 1'b1 && half_n > 0);
        #(phase_n);
        while (RUN === 1'b1) begin CKN = 1; #(half_n); CKN = 0; #(half_n); end
    end
    initial forever begin
        wait (RUN === 1'b1 && half_p > 0);
        #(phase_p);
        while (RUN === 1'b1) begin CKP = 1; #(half_p); CKP = 0; #(half_p); end
    end

    longint edges_n = 0, edges_p = 0;
    always @(posedge CKN) edges_n++;
    always @(posedge CKP) edges_p++;

    // ring N can be swept once per cycle, so that a window one cycle off
    // reads a different count (finding R9)
    bit modulate = 0;
    int cycle = 0;
    always @(posedge CLK) if (modulate) half_n = 1500 + ((cycle * 7919) % 37) * 100;

    // PWR_EN rises just after the edge that starts cycle 0, so this block
    // still reads it low there and cycle holds k from edge k on
    always @(posedge CLK) begin
        if (PWR_EN !== 1'b1) cycle = 0;
        else                 cycle = cycle + 1;
    end

    // expected codes from the edges between the capture edges (cycles 4 and 20)
    longint open_edges_n, open_edges_p, expected_codes [$];
    always @(posedge CLK) #1 begin
        if (PWR_EN === 1'b1 && cycle >= 4 && (cycle - 4) % 32 == 0) begin
            open_edges_n = edges_n;
            open_edges_p = edges_p;
        end
        if (PWR_EN === 1'b1 && cycle >= 20 && (cycle - 20) % 32 == 0)
            expected_codes.push_back((edges_n - open_edges_n) - (edges_p - open_edges_p));
    end

    // READY width and cycle
    int ready_count = 0;
    longint last_ready = 0;
    int ready_cycles [$];
    always @(posedge READY) begin
        ready_count++;
        ready_cycles.push_back(cycle);
        last_ready = $time;
    end
    always @(negedge READY)
        if (last_ready > 0) check(($time - last_ready) == TCLK, "READY one cycle wide");

    task automatic no_unknowns(input string when);
        check((^{CODE, OVR, READY, PWR_EN, RUN}) !== 1'bx, {"outputs known ", when});
    endtask

    task automatic conversion_case(input longint n_half, input longint p_half,
                                   input int conversions, input bit expect_ovr,
                                   input int expect_code);
        longint code;
        half_n = n_half;
        half_p = p_half;
        expected_codes.delete();
        ready_cycles.delete();
        ready_count = 0;
        @(negedge CLK) PD = 0;

        repeat (conversions) begin
            @(posedge READY);
            #1;
            code = $signed(CODE);
            check((^{CODE, OVR}) !== 1'bx, "CODE and OVR known at READY");
            if (expected_codes.size() == 0) begin
                check(0, "READY before a window closed");
            end else begin
                longint expected = expected_codes[$];
                if (!expect_ovr) begin
                    check(OVR == 0, $sformatf("OVR low (half periods %0d, %0d ps)", n_half, p_half));
                    check(code >= expected - 1 && code <= expected + 1,
                          $sformatf("CODE %0d against counted %0d (half periods %0d, %0d ps)",
                                    code, expected, n_half, p_half));
                end else begin
                    check(OVR == 1, $sformatf("OVR high (half periods %0d, %0d ps)", n_half, p_half));
                    check(code == expect_code, $sformatf("CODE %0d saturated to %0d", code, expect_code));
                end
            end
        end
        foreach (ready_cycles[i])
            check(ready_cycles[i] == 22 + 32 * i, $sformatf("READY %0d at cycle %0d", i, ready_cycles[i]));

        // power-down mid-window
        @(posedge CLK); #(TCLK / 3);
        PD = 1;
        #1;
        check(PWR_EN === 1'b0 && RUN === 1'b0 && READY === 1'b0, "PD high: off at once");
        repeat (4) @(posedge CLK);
    endtask

    initial begin
        // reset with PD high and the rings stopped
        #(3 * TCLK + 100);
        no_unknowns("in reset");
        RST_N = 1;
        #(3 * TCLK);
        no_unknowns("after reset");
        check(PWR_EN === 0 && RUN === 0, "off while PD");

        // wake
        fork
            begin
                @(posedge PWR_EN);
                @(posedge CLK); @(posedge CLK);
                #1 check(RUN === 1'b1, "RUN high in cycle 2");
            end
            begin
                @(posedge PWR_EN);
                @(posedge CLK);
                #1 check(RUN === 1'b0, "RUN low in cycle 1");
            end
        join_none

        // conversions (100 MHz is a half period of 5000 ps)
        conversion_case(5000, 5000, 3, 0, 0);
        conversion_case(5000, 0, 3, 0, 0);
        conversion_case(1250, 2500, 3, 0, 0);
        conversion_case(2500, 1253, 3, 0, 0);
        conversion_case(1255, 1260, 3, 0, 0);
        conversion_case(50_000, 48_000, 3, 0, 0);
        modulate = 1;
        conversion_case(3000, 2900, 4, 0, 0);
        modulate = 0;

        // overrange (equal counts saturate to -1024)
        conversion_case(800, 2500, 2, 1, 1023);
        conversion_case(2500, 800, 2, 1, -1024);
        conversion_case(1000, 1000, 2, 1, -1024);

        // reset while running
        half_n = 5000;
        half_p = 4000;
        PD = 0;
        #(30 * TCLK);
        RST_N = 0;
        #1 no_unknowns("reset while running");
        check(PWR_EN === 0 && RUN === 0 && READY === 0, "RST_N low: off at once");

        $display("ctrl_tb: %0d of %0d checks passed", passed, passed + failed);
        if (failed) $fatal(1, "ctrl_tb failed");
        $finish;
    end

    initial begin
        #(2_000_000_000);
        $fatal(1, "time-out");
    end
endmodule

`default_nettype wire
