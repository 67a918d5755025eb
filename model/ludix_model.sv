// Time is in seconds, resolved to 1 fs. ctrl keeps its own 1 ns scale but
// has no delays, so it reacts to every model edge at the edge's exact time.
`timescale 1s / 1fs
`default_nettype none

// one starved ring with its buffer, as ctrl sees it on CKN or CKP
module ludix_ring #(
    parameter real START_DELAY = 2e-9,
    parameter real F_FLOOR     = 1e6,
    parameter real V_CENTRE    = 0.60
) (
    input  wire  PWR_EN,
    input  wire  RUN,
    input  real  VIN,
    output logic CK
);

    // cubic in x = VIN - V_CENTRE (Hz, Hz/V, Hz/V^2, Hz/V^3), set before PWR_EN rises
    real f0 = 0.0, k = 0.0, c2 = 0.0, c3 = 0.0;

    // a positive force_hz replaces the cubic, for over-range runs
    real force_hz = 0.0;

    // per-cycle period jitter, white, from its own seed
    real    jitter_rms = 0.0;
    integer seed = 1;

    // start delayed by this fraction of a period, to set the ring's phase
    real start_phase = 0.0;

    // delay added once to the edges from the next one scheduled on
    real shift = 0.0;

    task set_cubic(input real f0_hz, input real k_hz, input real c2_hz, input real c3_hz);
        f0 = f0_hz;
        k  = k_hz;
        c2 = c2_hz;
        c3 = c3_hz;
    endtask

    // The cubic is held at F_FLOOR or above, so that a ring driven far
    // outside its fit runs slowly instead of stalling on a zero frequency.
    function automatic real frequency(input real vin);
        real x, f;
        if (force_hz > 0.0) return force_hz;
        x = vin - V_CENTRE;
        f = f0 + k * x + c2 * x * x + c3 * x * x * x;
        return (f > F_FLOOR) ? f : F_FLOOR;
    endfunction

    function automatic real jitter();
        if (jitter_rms <= 0.0) return 0.0;
        return jitter_rms * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endfunction

    // phase integration, one full period per cycle
    real next_edge, period_jitter;
    initial CK = 1'b0;

    always begin : oscillation
        wait (PWR_EN === 1'b1 && RUN === 1'b1);
        #(START_DELAY + start_phase / frequency(VIN));
        next_edge = $realtime;
        forever begin
            CK = 1'b0;
            period_jitter = jitter();
            next_edge = next_edge + 0.5 / frequency(VIN) + 0.5 * period_jitter + shift;
            shift = 0.0;
            #(next_edge - $realtime);

            CK = 1'b1;
            next_edge = next_edge + 0.5 / frequency(VIN) + 0.5 * period_jitter + shift;
            shift = 0.0;
            #(next_edge - $realtime);
        end
    end

    // Puts the ring the given fraction of a period past a rising edge at
    // time t, VIN held until then, by delaying its edges by less than a
    // period three periods before t. So close to t, the jitter moves that
    // phase by only a few hundredths of a period.
    real    place_time, place_phase;
    event   place_request;

    task place(input real t, input real phase);
        place_time = t;
        place_phase = phase;
        -> place_request;
    endtask

    always @(place_request) begin : placing
        real f, rise, held;
        if (place_time - 3.0 / frequency(VIN) > $realtime)
            #(place_time - 3.0 / frequency(VIN) - $realtime);
        f = frequency(VIN);
        rise = (CK === 1'b0) ? next_edge : next_edge + 0.5 / f;
        held = (place_time - rise) * f - place_phase;
        shift = (held - $floor(held)) / f;
    end

    // Every change of PWR_EN or RUN restarts the ring from its held state.
    // In power-down the clamps hold the clock low, and a powered ring with
    // RUN low holds it high, as the NAND in stage 1 does.
    always @(PWR_EN or RUN) begin
        disable oscillation;
        CK = (PWR_EN === 1'b1);
    end

endmodule

// analog core: both rings on the common input, which a testbench drives
// as a real variable on the VIN port (Icarus takes real ports)
module ludix_model #(
    parameter real START_DELAY = 2e-9
) (
    input  wire PWR_EN,
    input  wire RUN,
    input  real VIN,
    output wire CKN,
    output wire CKP
);

    ludix_ring #(.START_DELAY(START_DELAY)) ring_n (.PWR_EN, .RUN, .VIN, .CK(CKN));
    ludix_ring #(.START_DELAY(START_DELAY)) ring_p (.PWR_EN, .RUN, .VIN, .CK(CKP));

    // the rings draw from separate seeds
    task set_noise(input real rms, input integer noise_seed);
        ring_n.jitter_rms = rms;
        ring_p.jitter_rms = rms;
        ring_n.seed = 2 * noise_seed;
        ring_p.seed = 2 * noise_seed + 1;
    endtask

endmodule

`default_nettype wire
