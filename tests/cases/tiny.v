/* hand-written gate netlist */
module tiny(clk, rst_n, d, q, \bus.out );
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  output \bus.out ;
  wire \bus.out ;
  wire n1;
  wire \odd$name ;
  sg13g2_nand2_1 u_nand (
    .A(d[0]),
    .B(d[1]),
    .Y(n1)
  );
  sg13g2_inv_1 \u/inv  (
    .A(n1),
    .Y(\odd$name )
  );
  // Q_N left open
  sg13g2_dfrbp_1 u_flop (
    .CLK(clk),
    .D(\odd$name ),
    .Q(q[1]),
    .RESET_B(rst_n)
  );
  assign q[0] = \odd$name ;
  assign \bus.out = n1;
endmodule
