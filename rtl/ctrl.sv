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
    input  wire         CKN,
    input  wire         CKP,
    output logic [10:0] CODE,
    output logic        OVR,
    output logic        READY,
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

    // counts and result
    logic [WIDTH-1:0] open_n, open_p;
    logic [WIDTH-1:0] binary_n, binary_p, dn, dp, difference;
    logic             overflow;

    assign binary_n   = gray2bin(sync_n2);
    assign binary_p   = gray2bin(sync_p2);
    assign dn         = binary_n - open_n;
    assign dp         = binary_p - open_p;
    assign overflow   = (dn > OVR_LIMIT) || (dp > OVR_LIMIT);
    assign difference = dn - dp;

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
            if (on_2 && cycle == C_CLOSE + 1'b1) begin
                READY <= 1'b1;
                OVR   <= overflow;
                if (!overflow)     CODE <= difference;
                else if (dn > dp)  CODE <= 11'sd1023;
                else               CODE <= -11'sd1024;
            end
        end

endmodule

`default_nettype wire
