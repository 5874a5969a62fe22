module pair(a, y, z);
  input a;
  wire a;
  output y;
  wire y;
  output [1:0] z;
  wire [1:0] z;
  wire inner;
  sg13g2_inv_1 first (
    .A(a),
    .Y(inner)
  );
  sg13g2_nand2_1 second (
    .A(inner),
    .B(a),
    .Y(y)
  );
  sg13g2_buf_1 third (
    .A(inner),
    .X(z[1])
  );
  assign z[0] = inner;
endmodule
