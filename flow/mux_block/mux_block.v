// Registered 4-bit 4:1 mux datapath for the Redit routed-block check.
// The first mux stage is four explicit instances of our row cell redit_mux2_1
// (X = S ? A1 : A0), kept by synthesis as library cells read from our Liberty.
// With -D KIT_ONLY the same instances are the kit's sg13g2_mux2_1 (same pins),
// which gives the kit-only reference run of the flow.
`ifdef KIT_ONLY
`define REDIT_MUX sg13g2_mux2_1
`else
`define REDIT_MUX redit_mux2_1
`endif

module mux_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire [3:0] c,
    input  wire [3:0] d,
    input  wire [1:0] sel,
    input  wire       inv,
    output reg  [3:0] y,
    output reg        parity
);
    reg [3:0] ra, rb, rc, rd;
    reg [1:0] rsel;
    reg       rinv;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ra <= 4'd0; rb <= 4'd0; rc <= 4'd0; rd <= 4'd0;
            rsel <= 2'd0; rinv <= 1'b0;
        end else begin
            ra <= a; rb <= b; rc <= c; rd <= d;
            rsel <= sel; rinv <= inv;
        end
    end

    // first stage: a/b chosen by rsel[0] in our cell
    wire [3:0] m_ab;
    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : g_mux
            `REDIT_MUX u_rmux (.A0(ra[i]), .A1(rb[i]), .S(rsel[0]), .X(m_ab[i]));
        end
    endgenerate

    // kit logic around it. ra also feeds the c/d side, so A0 and A1 of our cell are not
    // interchangeable with a relabelling of the ports a and b: a swap inside the cell shows
    // up in LVS as a topology mismatch, not only as a wrong pin name.
    wire [3:0] m_cd  = rsel[0] ? rd : (rc ^ ra);
    wire [3:0] m_out = (rsel[1] ? m_cd : m_ab) ^ {4{rinv}};

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            y <= 4'd0; parity <= 1'b0;
        end else begin
            y <= m_out;
            parity <= ^m_out;
        end
    end
endmodule
