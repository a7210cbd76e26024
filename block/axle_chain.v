// axle_chain: N VDDL-domain inputs, each through an axle_lsup_1 level-up
// shifter into a kit flop (sg13g2_dfrbp_1); a shift stage and a parity of
// kit logic follow in the VDD domain.  Clock and reset are VDD-domain inputs.
// The lanes below are written out for N = 6.
module axle_chain #(parameter N = 6) (
    input  wire         clk,
    input  wire         rst_n,
    input  wire [N-1:0] d_l,      // VDDL domain
    output wire [N-1:0] q,
    output wire         parity
);
    wire [N-1:0] d_h;             // shifted to VDD
    wire [N-1:0] cap;
    wire [N-1:0] cap_n;
    reg  [N-1:0] stage;

    // one lane per input (written out: plain instance names for the power grid)
    axle_lsup_1    u_ls_0  (.A(d_l[0]), .X(d_h[0]));
    sg13g2_dfrbp_1 u_cap_0 (.CLK(clk), .D(d_h[0]), .RESET_B(rst_n), .Q(cap[0]), .Q_N(cap_n[0]));
    axle_lsup_1    u_ls_1  (.A(d_l[1]), .X(d_h[1]));
    sg13g2_dfrbp_1 u_cap_1 (.CLK(clk), .D(d_h[1]), .RESET_B(rst_n), .Q(cap[1]), .Q_N(cap_n[1]));
    axle_lsup_1    u_ls_2  (.A(d_l[2]), .X(d_h[2]));
    sg13g2_dfrbp_1 u_cap_2 (.CLK(clk), .D(d_h[2]), .RESET_B(rst_n), .Q(cap[2]), .Q_N(cap_n[2]));
    axle_lsup_1    u_ls_3  (.A(d_l[3]), .X(d_h[3]));
    sg13g2_dfrbp_1 u_cap_3 (.CLK(clk), .D(d_h[3]), .RESET_B(rst_n), .Q(cap[3]), .Q_N(cap_n[3]));
    axle_lsup_1    u_ls_4  (.A(d_l[4]), .X(d_h[4]));
    sg13g2_dfrbp_1 u_cap_4 (.CLK(clk), .D(d_h[4]), .RESET_B(rst_n), .Q(cap[4]), .Q_N(cap_n[4]));
    axle_lsup_1    u_ls_5  (.A(d_l[5]), .X(d_h[5]));
    sg13g2_dfrbp_1 u_cap_5 (.CLK(clk), .D(d_h[5]), .RESET_B(rst_n), .Q(cap[5]), .Q_N(cap_n[5]));

    // second stage: each lane takes its own capture XOR its neighbour's
    // inverted capture; every flop's Q_N is used, so LVS sees each kit pin
    always @(posedge clk or negedge rst_n)
        if (!rst_n) stage <= {N{1'b0}};
        else        stage <= cap ^ {cap_n[N-2:0], cap_n[N-1]};

    assign q = stage;
    assign parity = ^stage;
endmodule
