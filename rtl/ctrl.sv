// ngspice's Icarus shim under d_cosim steps the logic in ticks of the
// simulation's time precision, and reports an error whenever the analog
// solver takes back a step longer than one tick. A 1 ns precision outlasts
// any step that the benches' 1 ns record allows. ctrl has no delays; each
// event reaches it at most 1 ns late, and two ring edges are never closer
// than 1.4 ns (half a period at 360 MHz), so none is lost.
`timescale 1ns / 1ns
`default_nettype none

// binary count with a registered Gray word, reset released on the ring clock
module ring_counter #(
    parameter int WIDTH = 11
) (
    input  wire              CK,
    input  wire              ARST_N,
    output logic [WIDTH-1:0] GRAY
);

    logic             reset_1, reset_n;
    logic [WIDTH-1:0] count, next;

    always_ff @(posedge CK or negedge ARST_N)
        if (!ARST_N) {reset_n, reset_1} <= 2'b00;
        else         {reset_n, reset_1} <= {reset_1, 1'b1};

    assign next = count + 1'b1;

    always_ff @(posedge CK or negedge reset_n)
        if (!reset_n) begin
            count <= '0;
            GRAY  <= '0;
        end else begin
            count <= next;
            GRAY  <= next ^ (next >> 1);
        end

endmodule

// d_cosim (ivlng) maps the ports by position, so the inputs must stay first
// and in this order, followed by the outputs with each bus MSB first
module ctrl (
    input  wire         CLK,
    input  wire         RST_N,
    input  wire         PD,
    input  wire         TRIM,
    input  wire         CKN,
    input  wire         CKP,
    output logic [10:0] CODE,
    output logic        OVR,
    output logic        READY,
    output logic        TRIM_BUSY,
    output logic        TRIM_HI,
    output logic        TRIMMED,
    output logic        TRIM_ERR,
    output logic        PWR_EN,
    output logic        RUN
);

    localparam int               WIDTH     = 11;
    localparam logic [WIDTH-1:0] OVR_LIMIT = 11'd800;
    localparam logic [5:0]       C_RUN     = 6'd2;
    localparam logic [5:0]       C_OPEN    = 6'd4;
    localparam logic [5:0]       C_CLOSE   = 6'd20;
    localparam logic [5:0]       C_LAST    = 6'd35;
    localparam logic [5:0]       C_WRAP    = C_OPEN;

    // gray code
    function automatic logic [WIDTH-1:0] gray2bin(input logic [WIDTH-1:0] g);
        logic [WIDTH-1:0] b;
        b[WIDTH-1] = g[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    // the ring domains are reset from a CLK flop rather than from RST_N,
    // because a pin held at 0 from time 0 gives Icarus no negedge and a
    // stopped ring's counter would stay x
    logic rst_clk_1, rst_clk_n;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {rst_clk_n, rst_clk_1} <= 2'b00;
        else        {rst_clk_n, rst_clk_1} <= {rst_clk_1, 1'b1};

    // ring domains
    logic [WIDTH-1:0] gray_n, gray_p;
    ring_counter #(.WIDTH(WIDTH)) counter_n (.CK(CKN), .ARST_N(rst_clk_n), .GRAY(gray_n));
    ring_counter #(.WIDTH(WIDTH)) counter_p (.CK(CKP), .ARST_N(rst_clk_n), .GRAY(gray_p));

    // PD asserts the CLK-domain reset at once, and its release is synchronised
    wire arst_n = RST_N & ~PD;

    logic on_1, on_2;
    always_ff @(posedge CLK or negedge arst_n)
        if (!arst_n) {on_2, on_1} <= 2'b00;
        else         {on_2, on_1} <= {on_1, 1'b1};

    // the window is bounded by the capture edges of the first stage, and each
    // word is taken from the second stage two edges later (finding R9)
    logic [WIDTH-1:0] sync_n1, sync_n2, sync_p1, sync_p2;
    always_ff @(posedge CLK or negedge arst_n)
        if (!arst_n) begin
            sync_n1 <= '0; sync_n2 <= '0;
            sync_p1 <= '0; sync_p2 <= '0;
        end else begin
            sync_n1 <= gray_n; sync_n2 <= sync_n1;
            sync_p1 <= gray_p; sync_p2 <= sync_p1;
        end

    // sequencer, wrapping to C_OPEN for a conversion every 32 cycles
    logic [5:0] cycle;
    always_ff @(posedge CLK or negedge arst_n)
        if (!arst_n)               cycle <= '0;
        else if (!on_2)            cycle <= '0;
        else if (cycle == C_LAST)  cycle <= C_WRAP;
        else                       cycle <= cycle + 1'b1;

    assign PWR_EN = on_2;

    always_ff @(posedge CLK or negedge arst_n)
        if (!arst_n)    RUN <= 1'b0;
        else            RUN <= on_2 && (cycle >= C_RUN - 1'b1);

    // counts
    logic [WIDTH-1:0] open_n, open_p;
    logic [WIDTH-1:0] binary_n, binary_p, dn, dp, difference;
    logic             overflow, converted;

    assign binary_n   = gray2bin(sync_n2);
    assign binary_p   = gray2bin(sync_p2);
    assign dn         = binary_n - open_n;
    assign dp         = binary_p - open_p;
    assign overflow   = (dn > OVR_LIMIT) || (dp > OVR_LIMIT);
    assign difference = dn - dp;
    assign converted  = on_2 && cycle == C_CLOSE + 1'b1;

    // counts since the previous closing capture, for the trim
    logic [WIDTH-1:0] close_n, close_p, frame_n, frame_p;

    assign frame_n = binary_n - close_n;
    assign frame_p = binary_p - close_p;

    always_ff @(posedge CLK or negedge arst_n)
        if (!arst_n) begin
            close_n <= '0;
            close_p <= '0;
        end else if (converted) begin
            close_n <= binary_n;
            close_p <= binary_p;
        end

    // trim request, synchronised on RST_N alone, so that a TRIM level held
    // over PD is not taken for a new edge. The chain resets high, so that a
    // level held over RST_N is not taken for one either.
    logic [2:0] trim_sync;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) trim_sync <= '1;
        else        trim_sync <= {trim_sync[1:0], TRIM};

    wire trim_start = trim_sync[1] && !trim_sync[2] && on_2 && !TRIM_BUSY;

    // Each ring is counted over sixteen whole frames at each input, from one
    // closing capture to the next, so that the sum telescopes to a single
    // truncation per ring. Sixteen window counts would each truncate, and
    // where a ring's count per frame is near a whole number its phase at the
    // captures barely moves, so their errors add instead of averaging. A
    // frame is twice a window, so every figure below is twice the window's.
    localparam int               SUM_WIDTH  = WIDTH + 4;
    localparam logic [1:0]       DROPPED    = 2'd2;
    localparam logic [3:0]       LAST_TAKEN = 4'd15;
    localparam int               FRACTION   = 14;
    localparam int               GAIN_WIDTH = FRACTION + 1;

    // working-converter checks, in counts of sixteen frames
    localparam logic signed [16:0] MIN_RISE  = 17'sd3200;
    localparam logic signed [16:0] MIN_SPAN  = 17'sd8192;
    localparam logic [SUM_WIDTH-1:0] MIN_SUM = 15'd640;

    logic                 searching, sum_over;
    logic [1:0]           skip;
    logic [3:0]           taken;
    logic [SUM_WIDTH-1:0] n_lo, p_lo, n_hi, p_hi;
    logic [3:0]           position;
    logic [GAIN_WIDTH-1:0] search_gain, trial;

    logic signed [16:0] rise_n, fall_p, span, s_lo_next;
    logic               valid;

    assign rise_n    = $signed({2'b00, n_hi}) - $signed({2'b00, n_lo});
    assign fall_p    = $signed({2'b00, p_lo}) - $signed({2'b00, p_hi});
    assign span      = rise_n + fall_p;
    assign s_lo_next = $signed({2'b00, n_lo}) - $signed({2'b00, p_lo});
    assign valid     = !sum_over && rise_n >= MIN_RISE && fall_p >= MIN_RISE && span > MIN_SPAN
                       && n_lo >= MIN_SUM && p_lo >= MIN_SUM && n_hi >= MIN_SUM && p_hi >= MIN_SUM;

    // one multiplier, for the gain search between conversions and for the
    // trimmed code in the result cycle
    logic [GAIN_WIDTH-1:0] gain;
    logic signed [16:0]    s_lo, scaled, factor;
    logic [GAIN_WIDTH-1:0] multiplicand;
    logic signed [33:0]    product;
    logic                  search_step, keep;

    assign search_step  = searching && !converted;
    assign trial        = search_gain | (GAIN_WIDTH'(1) << position);
    assign scaled       = $signed({{1{difference[WIDTH-1]}}, difference, 5'b00000}) - s_lo;
    assign multiplicand = search_step ? trial : gain;
    assign factor       = search_step ? span : scaled;
    assign product      = $signed({1'b0, multiplicand}) * factor;

    // a bit stays while trial x D is at most 32 x 512 plus half of D, which
    // rounds G to nearest instead of leaving it low by up to one step
    assign keep = 2 * product <= (34'sd1 <<< (FRACTION + 15)) + 34'(span);

    always_ff @(posedge CLK or negedge arst_n)
        if (!arst_n) begin
            TRIM_BUSY   <= 1'b0;
            TRIM_HI     <= 1'b0;
            searching   <= 1'b0;
            sum_over    <= 1'b0;
            skip        <= '0;
            taken       <= '0;
            n_lo        <= '0; p_lo <= '0;
            n_hi        <= '0; p_hi <= '0;
            position    <= '0;
            search_gain <= '0;
        end else if (trim_start) begin
            TRIM_BUSY <= 1'b1;
            TRIM_HI   <= 1'b0;
            sum_over  <= 1'b0;
            skip      <= DROPPED;
            taken     <= '0;
            n_lo      <= '0; p_lo <= '0;
            n_hi      <= '0; p_hi <= '0;
        end else if (TRIM_BUSY && !searching && converted) begin
            if (skip != 0) begin
                skip <= skip - 1'b1;
            end else begin
                sum_over <= sum_over || overflow;
                taken    <= taken + 1'b1;
                if (!TRIM_HI) begin
                    n_lo <= n_lo + SUM_WIDTH'(frame_n);
                    p_lo <= p_lo + SUM_WIDTH'(frame_p);
                end else begin
                    n_hi <= n_hi + SUM_WIDTH'(frame_n);
                    p_hi <= p_hi + SUM_WIDTH'(frame_p);
                end
                if (taken == LAST_TAKEN) begin
                    if (!TRIM_HI) begin
                        TRIM_HI <= 1'b1;
                        skip    <= DROPPED;
                    end else begin
                        searching   <= 1'b1;
                        position    <= 4'(GAIN_WIDTH - 1);
                        search_gain <= '0;
                    end
                end
            end
        end else if (search_step) begin
            if (keep) search_gain <= trial;
            position <= position - 1'b1;
            if (position == 0) begin
                searching <= 1'b0;
                TRIM_BUSY <= 1'b0;
                TRIM_HI   <= 1'b0;
            end
        end

    // The trim is kept over PD, since ctrl stays on VDDD, and cleared by
    // RST_N alone. A failed trim leaves the earlier one in force.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            gain     <= '0;
            s_lo     <= '0;
            TRIMMED  <= 1'b0;
            TRIM_ERR <= 1'b0;
        end else if (search_step && position == 0) begin
            if (valid) begin
                gain     <= keep ? trial : search_gain;
                s_lo     <= s_lo_next;
                TRIMMED  <= 1'b1;
                TRIM_ERR <= 1'b0;
            end else begin
                TRIM_ERR <= 1'b1;
            end
        end

    // trimmed code, round(G (32 raw - S_LO) / 32) - 256, saturated
    localparam int ROUNDING = FRACTION + 5;
    logic signed [33:0] rounded;
    logic signed [15:0] trimmed_wide;
    logic [WIDTH-1:0]   trimmed;

    assign rounded      = (product + (34'sd1 <<< (ROUNDING - 1))) >>> ROUNDING;
    assign trimmed_wide = rounded[15:0] - 16'sd256;
    assign trimmed      = (trimmed_wide > 16'sd1023)  ? 11'sd1023 :
                          (trimmed_wide < -16'sd1024) ? -11'sd1024 : trimmed_wide[WIDTH-1:0];

    // result
    always_ff @(posedge CLK or negedge arst_n)
        if (!arst_n) begin
            open_n <= '0;
            open_p <= '0;
            CODE   <= '0;
            OVR    <= 1'b0;
            READY  <= 1'b0;
        end else begin
            READY <= 1'b0;
            if (on_2 && cycle == C_OPEN + 1'b1) begin
                open_n <= binary_n;
                open_p <= binary_p;
            end
            if (converted) begin
                READY <= 1'b1;
                OVR   <= overflow;
                if (overflow)      CODE <= (dn > dp) ? 11'sd1023 : -11'sd1024;
                else if (TRIMMED)  CODE <= trimmed;
                else               CODE <= difference;
            end
        end

endmodule

`default_nettype wire
