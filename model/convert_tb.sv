`timescale 1ps / 1fs
`default_nettype none

module convert_tb;
    localparam longint TCLK   = 125_000;
    localparam real    TWO_PI = 2.0 * 3.14159265358979323846;

    // CLK, RST_N and PD as the system bench drives them
    logic CLK = 0, RST_N = 0, PD = 1;
    real  VIN = 0.60;
    wire [10:0] CODE;
    wire        OVR, READY, PWR_EN, RUN, CKN, CKP;

    ctrl dut (.CLK, .RST_N, .PD, .TRIM(1'b0), .CKN, .CKP, .CODE, .OVR, .READY,
              .TRIM_BUSY(), .TRIM_HI(), .TRIMMED(), .TRIM_ERR(), .PWR_EN, .RUN);
    ludix_model model (.PWR_EN, .RUN, .VIN, .CKN, .CKP);

    initial begin
        #(TCLK);
        forever begin
            CLK = 1; #(TCLK / 2);
            CLK = 0; #(TCLK / 2);
        end
    end
    initial #190_000 RST_N = 1;
    initial #440_000 PD = 0;

    // plusargs, each number parsed whole
    task automatic parse_number(input string name, input string text, output real value);
        string rest;
        if (text.len() == 0 || $sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "convert_tb: +%s=%s is not a number or a list of numbers", name, text);
    endtask

    task automatic number(input string name, input bit required, input real fallback, output real value);
        string text;
        value = fallback;
        if ($value$plusargs({name, "=%s"}, text)) parse_number(name, text, value);
        else if (required) $fatal(1, "convert_tb: plusarg +%s missing", name);
    endtask

    task automatic number_list(input string name);
        string text;
        int start;
        real value;
        if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "convert_tb: plusarg +%s missing", name);
        start = 0;
        for (int i = 0; i <= text.len(); i++)
            if (i == text.len() || text[i] == ",") begin
                parse_number(name, text.substr(start, i - 1), value);
                vins.push_back(value);
                start = i + 1;
            end
    endtask

    string mode;
    bit    sine = 0;
    real   vins [$];
    int    windows, conversions;
    real   amplitude, offset, fin;

    real f0n, kn, c2n, c3n, f0p, kp, c2p, c3p, jitter, jitter_n, jitter_p, seed, count;
    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "convert_tb: plusarg +mode missing");
        number("f0n", 1, 0, f0n); number("kn", 1, 0, kn); number("c2n", 1, 0, c2n); number("c3n", 1, 0, c3n);
        number("f0p", 1, 0, f0p); number("kp", 1, 0, kp); number("c2p", 1, 0, c2p); number("c3p", 1, 0, c3p);
        number("jitter", 0, 0.0, jitter);
        number("jitter_n", 0, jitter, jitter_n);
        number("jitter_p", 0, jitter, jitter_p);
        number("seed", 0, 1, seed);
        model.ring_n.set_cubic(f0n, kn, c2n, c3n);
        model.ring_p.set_cubic(f0p, kp, c2p, c3p);
        model.set_noise(jitter, $rtoi(seed));
        model.ring_n.jitter_rms = jitter_n;
        model.ring_p.jitter_rms = jitter_p;
        if (mode == "points") begin
            number_list("vins");
            number("windows", 0, 1, count);
            windows = $rtoi(count);
            if (windows < 1) $fatal(1, "convert_tb: +windows must be at least 1");
            conversions = windows * vins.size();
            VIN = vins[0];
        end else if (mode == "sine") begin
            sine = 1;
            number("amplitude", 0, 0.20, amplitude);
            number("offset", 0, 0.60, offset);
            number("fin", 0, 41.0 / 1024.0 * 250e3, fin);
            number("conversions", 0, 1024, count);
            conversions = $rtoi(count);
            if (conversions < 1) $fatal(1, "convert_tb: +conversions must be at least 1");
            VIN = offset;
        end else begin
            $fatal(1, "convert_tb: +mode=%s, expected points or sine", mode);
        end
    end

    int     cycle = 0;
    real    cycle_0;

    // sine, stepped every nanosecond, with its phase taken at the centre of the first window
    localparam longint SINE_STEP = 1000;
    real centre_0;
    function automatic real sine_at(input real t);
        return offset + amplitude * $sin(TWO_PI * fin * (t - centre_0) * 1e-12);
    endfunction
    initial begin
        wait (sine);
        @(posedge PWR_EN);
        centre_0 = cycle_0 + 12 * TCLK;
        forever begin
            VIN = sine_at($realtime);
            #(SINE_STEP);
        end
    end

    // rising edges of each ring and the time of the last two
    longint edges_n = 0, edges_p = 0;
    real    last_n = -1, last_p = -1, before_n = -1, before_p = -1;
    always @(posedge CKN) begin edges_n++; before_n = last_n; last_n = $realtime; end
    always @(posedge CKP) begin edges_p++; before_p = last_p; last_p = $realtime; end

    // windows between the capture edges of cycles 4 and 20, every 32 cycles;
    // an edge at a capture instant lies outside the window that it closes
    longint open_n, open_p, count_n, count_p;
    real    first_n, first_p, opened, centre_vin;
    real    window_vin [$], window_fn [$], window_fp [$];
    longint window_n [$], window_p [$];
    bit     in_window = 0;
    always @(posedge CLK) begin
        // PWR_EN rises just after the edge that starts cycle 0, so this block
        // still reads it low there and cycle holds k from edge k on
        if (PWR_EN !== 1'b1) begin
            cycle = 0;
            cycle_0 = $realtime;
        end else begin
            cycle = cycle + 1;
        end

        if (cycle >= 4 && (cycle - 4) % 32 == 0) begin
            open_n = edges_n - (last_n == $realtime);
            open_p = edges_p - (last_p == $realtime);
            first_n = -1;
            first_p = -1;
            opened = $realtime;
            in_window = 1;
        end
        if (cycle >= 4 && (cycle - 12) % 32 == 0)
            centre_vin = sine ? sine_at($realtime) : VIN;
        if (cycle >= 4 && (cycle - 20) % 32 == 0) begin
            count_n = edges_n - (last_n == $realtime) - open_n;
            count_p = edges_p - (last_p == $realtime) - open_p;
            in_window = 0;
            window_vin.push_back(centre_vin);
            window_n.push_back(count_n);
            window_p.push_back(count_p);
            window_fn.push_back(frequency(count_n, first_n, (last_n == $realtime) ? before_n : last_n));
            window_fp.push_back(frequency(count_p, first_p, (last_p == $realtime) ? before_p : last_p));
        end
    end
    always @(posedge CKN) if (in_window && first_n < 0 && $realtime > opened) first_n = $realtime;
    always @(posedge CKP) if (in_window && first_p < 0 && $realtime > opened) first_p = $realtime;

    // edge-timed over the window, from the first to the last rising edge inside it
    function automatic real frequency(input longint count, input real first, input real last);
        if (count < 2) return 0.0;
        return (count - 1) / ((last - first) * 1e-12);
    endfunction

    // every output known once reset has reached ctrl
    always @(negedge CLK)
        if ($realtime > 2 * TCLK && (^{CODE, OVR, READY, PWR_EN, RUN}) === 1'bx)
            $fatal(1, "convert_tb: unknown output at %0t ps", $realtime);

    // one line per conversion, read while READY is high
    int     index = 0;
    real    vin, fn, fp;
    longint reported_n, reported_p;
    always @(negedge CLK) if (READY === 1'b1) begin
        if (window_vin.size() == 0) $fatal(1, "convert_tb: READY at %0t ps before a window closed", $realtime);
        vin = window_vin.pop_front();
        fn = window_fn.pop_front();
        fp = window_fp.pop_front();
        reported_n = window_n.pop_front();
        reported_p = window_p.pop_front();
        $display("code %0d %.10g %0d %0d", index, vin, $signed(CODE), OVR);
        if (!sine) begin
            $display("model %0d %.10g %0d %0d %.10g %.10g %.10g", index, vin, reported_n, reported_p, fn, fp, fn - fp);
            if ((index + 1) % windows == 0 && index + 1 < conversions)
                VIN = vins[(index + 1) / windows];
        end
        index++;
        if (index == conversions) begin
            $display("convert_tb: %0d conversions, mode %s", index, mode);
            $finish;
        end
    end

    initial begin
        wait (conversions > 0);
        #((conversions + 2) * 32 * TCLK + 10 * TCLK);
        $fatal(1, "convert_tb: time-out after %0d of %0d conversions", index, conversions);
    end
endmodule

`default_nettype wire
