// Error-check slice for the routed block: an 8-bit parity tree, a 3-input
// parity, a 2-bit equality and a 2-bit greater-than, on registered inputs and
// outputs. Each odrel cell is instantiated by name, in both variants, so that
// the block uses every cell of the library. The registers and the gates around
// the cells are left to synthesis, which maps them to sky130_fd_sc_hd cells.
//
// Cells of the library so far: xor2_1. As xnor2_1, xor3_1 and gt2_1 are drawn,
// the equality takes xnor2_1, the 3-input parity xor3_1 and the compare gt2_1.

module odrel_check (
    input  wire       clk,
    input  wire [7:0] d,     // word whose parity is taken
    input  wire [2:0] t,     // the 3-input parity's inputs
    input  wire [1:0] a,     // compared words
    input  wire [1:0] b,
    output reg        p8,    // ^d
    output reg        p3,    // ^t
    output reg        eq,    // a == b
    output reg        gt     // a > b
);

    reg [7:0] d_q;
    reg [2:0] t_q;
    reg [1:0] a_q, b_q;

    always @(posedge clk) begin
        d_q <= d;
        t_q <= t;
        a_q <= a;
        b_q <= b;
    end

    // 8-bit parity tree: strict cells on the first level, relaxed on the
    // second, and a strict cell at the root.
    wire [3:0] p8_l1;
    wire [1:0] p8_l2;
    wire       p8_d;

    odrel_strict__xor2_1  p8_x0 (.A(d_q[0]), .B(d_q[1]), .X(p8_l1[0]));
    odrel_strict__xor2_1  p8_x1 (.A(d_q[2]), .B(d_q[3]), .X(p8_l1[1]));
    odrel_strict__xor2_1  p8_x2 (.A(d_q[4]), .B(d_q[5]), .X(p8_l1[2]));
    odrel_strict__xor2_1  p8_x3 (.A(d_q[6]), .B(d_q[7]), .X(p8_l1[3]));
    odrel_relaxed__xor2_1 p8_x4 (.A(p8_l1[0]), .B(p8_l1[1]), .X(p8_l2[0]));
    odrel_relaxed__xor2_1 p8_x5 (.A(p8_l1[2]), .B(p8_l1[3]), .X(p8_l2[1]));
    odrel_strict__xor2_1  p8_x6 (.A(p8_l2[0]), .B(p8_l2[1]), .X(p8_d));

    // 3-input parity: a relaxed cell drives a strict one.
    wire p3_ab, p3_d;

    odrel_relaxed__xor2_1 p3_x0 (.A(t_q[0]), .B(t_q[1]), .X(p3_ab));
    odrel_strict__xor2_1  p3_x1 (.A(p3_ab), .B(t_q[2]), .X(p3_d));

    // Bitwise differences of a and b, one cell of each variant.
    wire [1:0] ne;

    odrel_strict__xor2_1  cmp_x0 (.A(a_q[0]), .B(b_q[0]), .X(ne[0]));
    odrel_relaxed__xor2_1 cmp_x1 (.A(a_q[1]), .B(b_q[1]), .X(ne[1]));

    wire eq_d = ~(ne[0] | ne[1]);
    wire gt_d = (a_q[1] & ~b_q[1]) | (~ne[1] & a_q[0] & ~b_q[0]);

    always @(posedge clk) begin
        p8 <= p8_d;
        p3 <= p3_d;
        eq <= eq_d;
        gt <= gt_d;
    end

endmodule
