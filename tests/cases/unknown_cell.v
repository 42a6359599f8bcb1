module unknown_cell(a, y);
  input a;
  output y;
  sg13g2_inv_1 u_inv (
    .A(a),
    .Y(n1)
  );
  sg13g2_nand5_1 u_wide (
    .A(a),
    .B(n1),
    .Y(y)
  );
  wire n1;
endmodule
