`timescale 1ps / 1fs
`default_nettype none

module convert_tb;
    localparam longint TCLK   = 125_000;
    localparam real    TWO_PI = 2.0 * 3.14159265358979323846;

    // trim inputs, and the longest a trim may take (145.75 us expected)
    localparam real    TRIM_LOW   = 0.40;
    localparam real    TRIM_HIGH  = 0.80;
    localparam longint TRIM_LIMIT = 40 * 32 * TCLK;

    // CLK, RST_N and PD as the system bench drives them
    logic CLK = 0, RST_N = 0, PD = 1, TRIM = 0;
    real  VIN = 0.60;
    wire [10:0] CODE;
    wire        OVR, READY, TRIM_BUSY, TRIM_HI, TRIMMED, TRIM_ERR, PWR_EN, RUN, CKN, CKP;

    ctrl dut (.CLK, .RST_N, .PD, .TRIM, .CKN, .CKP, .CODE, .OVR, .READY,
              .TRIM_BUSY, .TRIM_HI, .TRIMMED, .TRIM_ERR, .PWR_EN, .RUN);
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

    string mode;
    bit    sine = 0, trim_mode = 0;
    real   vins [$];
    int    counts [$];
    int    conversions;
    real   amplitude, offset, fin;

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

    // a comma-separated list into parsed
    real parsed [$];
    task automatic number_list(input string name, input bit required, input real fallback);
        string text;
        int start;
        real value;
        parsed.delete();
        if (!$value$plusargs({name, "=%s"}, text)) begin
            if (required) $fatal(1, "convert_tb: plusarg +%s missing", name);
            parsed.push_back(fallback);
            return;
        end
        start = 0;
        for (int i = 0; i <= text.len(); i++)
            if (i == text.len() || text[i] == ",") begin
                parse_number(name, text.substr(start, i - 1), value);
                parsed.push_back(value);
                start = i + 1;
            end
    endtask

    // conversions at each input: one count for all, or one per input
    task automatic input_list();
        number_list("vins", 1, 0);
        vins = parsed;
        number_list("windows", 0, 1);
        if (parsed.size() != 1 && parsed.size() != vins.size())
            $fatal(1, "convert_tb: %0d counts in +windows for %0d inputs", parsed.size(), vins.size());
        conversions = 0;
        foreach (vins[i]) begin
            counts.push_back($rtoi(parsed[parsed.size() == 1 ? 0 : i]));
            if (counts[i] < 1 || counts[i] != parsed[parsed.size() == 1 ? 0 : i])
                $fatal(1, "convert_tb: +windows must hold whole numbers of at least 1");
            conversions += counts[i];
        end
    endtask

    real f0n, kn, c2n, c3n, f0p, kp, c2p, c3p, jitter, jitter_n, jitter_p, seed, count;
    integer phase_seed;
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
            input_list();
            VIN = vins[0];
        end else if (mode == "trim") begin
            // Each seed starts the rings at phases of its own. The first
            // draw is dropped, because it barely moves from one small seed
            // to the next.
            trim_mode = 1;
            input_list();
            phase_seed = $rtoi(seed);
            void'($dist_uniform(phase_seed, 0, 1_000_000));
            model.ring_n.start_phase = $dist_uniform(phase_seed, 0, 1_000_000) / 1.0e6;
            model.ring_p.start_phase = $dist_uniform(phase_seed, 0, 1_000_000) / 1.0e6;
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
            $fatal(1, "convert_tb: +mode=%s, expected points, trim or sine", mode);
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
    real    first_n, first_p, opened, next_open, centre_vin;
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
            next_open = $realtime + 16 * TCLK;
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
        if ($realtime > 2 * TCLK
            && (^{CODE, OVR, READY, TRIM_BUSY, TRIM_HI, TRIMMED, TRIM_ERR, PWR_EN, RUN}) === 1'bx)
            $fatal(1, "convert_tb: unknown output at %.3f us", $realtime * 1e-6);

    // trim mode: TRIM after the first conversion, then the trim inputs as
    // TRIM_HI asks while TRIM_BUSY is high; the conversion in progress when
    // the trim ends is dropped, and the inputs of +vins follow
    typedef enum {WAITING, TRIMMING, ENDING, MEASURING} stage_t;
    stage_t stage = MEASURING;
    real    trim_started;
    bit     busy_seen = 0;

    initial begin
        wait (trim_mode);
        stage = WAITING;
    end

    always @(TRIM_BUSY or TRIM_HI)
        if (trim_mode && TRIM_BUSY === 1'b1) VIN = TRIM_HI ? TRIM_HIGH : TRIM_LOW;

    always @(posedge TRIM) begin
        repeat (4) @(negedge CLK);
        TRIM = 0;
    end

    always @(negedge CLK) if (stage == TRIMMING) begin
        if (TRIM_BUSY === 1'b1) begin
            busy_seen = 1;
        end else if (busy_seen) begin
            $display("trim %0d %0d %0d %0d", dut.gain, dut.s_lo, TRIMMED, TRIM_ERR);
            if (TRIM_ERR !== 1'b0 || TRIMMED !== 1'b1)
                $fatal(1, "convert_tb: trim failed at %.3f us, TRIMMED %b, TRIM_ERR %b", $realtime * 1e-6, TRIMMED, TRIM_ERR);
            stage = ENDING;
        end else if ($realtime - trim_started > 8 * TCLK) begin
            $fatal(1, "convert_tb: TRIM_BUSY still low %.3f us after TRIM", ($realtime - trim_started) * 1e-6);
        end
        if (stage == TRIMMING && $realtime - trim_started > TRIM_LIMIT)
            $fatal(1, "convert_tb: trim time-out, TRIM_BUSY high %.3f us after TRIM", ($realtime - trim_started) * 1e-6);
    end

    // Phases of the measured conversions in a trim run, set in the gap
    // before each window while no window is open. Conversion k of the n at
    // one input puts N k/n of a period past its seed's phase and P g k/n,
    // g coprime to n and near 0.38 n, so that the codes cover both phases
    // together and their mean is the trimmed transfer averaged over phase.
    // This is a property of the measurement, not of the converter: at a DC
    // input whose count per frame is near a whole number, the converter's
    // phase barely moves between conversions and its codes repeat one
    // truncation.
    function automatic int lattice_step(input int n);
        int step;
        step = $rtoi(0.381966 * n + 0.5);
        if (step < 1) step = 1;
        while (greatest_divisor(step, n) != 1) step++;
        return step;
    endfunction

    function automatic int greatest_divisor(input int a, input int b);
        int rest;
        while (b != 0) begin
            rest = a % b;
            a = b;
            b = rest;
        end
        return a;
    endfunction

    task automatic spread_phases(input int k, input int n);
        model.ring_n.place(next_open * 1e-12, model.ring_n.start_phase + real'(k) / n);
        model.ring_p.place(next_open * 1e-12, model.ring_p.start_phase + real'((k * lattice_step(n)) % n) / n);
    endtask

    // one line per conversion, read while READY is high
    int     index = 0, input_index = 0, taken = 0;
    real    vin, fn, fp;
    longint reported_n, reported_p;
    always @(negedge CLK) if (READY === 1'b1) begin
        if (window_vin.size() == 0) $fatal(1, "convert_tb: READY at %.3f us before a window closed", $realtime * 1e-6);
        vin = window_vin.pop_front();
        fn = window_fn.pop_front();
        fp = window_fp.pop_front();
        reported_n = window_n.pop_front();
        reported_p = window_p.pop_front();
        case (stage)
            WAITING: begin
                TRIM = 1;
                trim_started = $realtime;
                stage = TRIMMING;
            end
            ENDING: begin
                VIN = vins[0];
                spread_phases(0, counts[0]);
                stage = MEASURING;
            end
            MEASURING: begin
                $display("code %0d %.10g %0d %0d", index, vin, $signed(CODE), OVR);
                if (!sine) begin
                    $display("model %0d %.10g %0d %0d %.10g %.10g %.10g", index, vin, reported_n, reported_p, fn, fp, fn - fp);
                    taken++;
                    if (taken == counts[input_index] && input_index + 1 < vins.size()) begin
                        input_index++;
                        taken = 0;
                        VIN = vins[input_index];
                    end
                    if (trim_mode && taken < counts[input_index]) spread_phases(taken, counts[input_index]);
                end
                index++;
                if (index == conversions) begin
                    $display("convert_tb: %0d conversions, mode %s", index, mode);
                    $finish;
                end
            end
            default: ;
        endcase
    end

    // the trim adds its own limit and two conversions
    initial begin
        wait (conversions > 0);
        #((conversions + 2) * 32 * TCLK + 10 * TCLK + (trim_mode ? TRIM_LIMIT + 2 * 32 * TCLK : 0));
        $fatal(1, "convert_tb: time-out after %0d of %0d conversions", index, conversions);
    end
endmodule

`default_nettype wire
