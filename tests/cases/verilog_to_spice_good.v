module pair(a, b, y, z);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  output z;
  wire z;
  wire [1:0] mid;
  wire spare;
  sky130_fd_sc_hd__nand2_1 _0_ (
    .A(a),
    .B(1'b1),
    .Y(mid[0])
  );
  sky130_fd_sc_hd__nor2_1 \gate.1  (
    .A(spare),
    .B(b),
    .Y(mid[1])
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(mid[0]),
    .Y(z)
  );
  assign spare = mid[0];
  assign { y } = mid[1];
endmodule
