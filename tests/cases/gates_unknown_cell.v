module odd(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_no_such_cell first (
    .A(a),
    .Y(y)
  );
endmodule
