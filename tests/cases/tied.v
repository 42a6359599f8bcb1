module tied(a, y, z);
  input a;
  output y;
  output z;
  sg13g2_nand2_1 u_nand (
    .A(a),
    .B(1'b1),
    .Y(y)
  );
  sg13g2_inv_1 u_inv (
    .A(1'b0),
    .Y(z)
  );
endmodule
