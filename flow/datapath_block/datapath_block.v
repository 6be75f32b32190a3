// Registered 8-bit datapath for the Redit routed-block check, synthesised onto the library:
// no cell is instantiated by hand. Yosys/ABC map the logic, OpenROAD buffers, sizes and builds
// the clock tree; config.mk makes the kit's cells of the same function as ours dont_use, so
// every gate of that function in 6_final.v is ours.
//
//   input registers  ra, rb (8 bit), rop (2 bit), rinv        (kit flip-flops, for now)
//   sum   = ra + rb            ripple/carry logic: xor2, and2/nand2, or2/nor2
//   eq    = ra == rb           xnor2 per bit, and-tree
//   lt    = ra < rb            unsigned compare
//   max   = lt ? rb : ra       an 8-bit 2:1 mux on the compare result (mux2)
//   y     = rop: 0 sum, 1 max, 2 ra & rb, 3 ra | rb; inverted when rinv
//   output registers y (8 bit), cout, eq, lt, parity (xor of y)
module datapath_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire [1:0] op,
    input  wire       inv,
    output reg  [7:0] y,
    output reg        cout,
    output reg        eq,
    output reg        lt,
    output reg        parity
);
    reg [7:0] ra, rb;
    reg [1:0] rop;
    reg       rinv;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ra <= 8'd0; rb <= 8'd0; rop <= 2'd0; rinv <= 1'b0;
        end else begin
            ra <= a; rb <= b; rop <= op; rinv <= inv;
        end
    end

    wire [8:0] sum = {1'b0, ra} + {1'b0, rb};
    wire       a_eq_b = (ra == rb);
    wire       a_lt_b = (ra < rb);
    wire [7:0] max = a_lt_b ? rb : ra;
    wire [15:0] rot2 = {ra, ra} << rb[2:0];
    wire [7:0] rot = rot2[15:8];

    reg [7:0] r;
    always @(*) begin
        case (rop)
            2'd0: r = sum[7:0];
            2'd1: r = max;
            2'd2: r = rot;
            default: r = ra & ~rb;
        endcase
    end
    wire [7:0] y_next = r ^ {8{rinv}};

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            y <= 8'd0; cout <= 1'b0; eq <= 1'b0; lt <= 1'b0; parity <= 1'b0;
        end else begin
            y <= y_next;
            cout <= sum[8];
            eq <= a_eq_b;
            lt <= a_lt_b;
            parity <= ^y_next;
        end
    end
endmodule
