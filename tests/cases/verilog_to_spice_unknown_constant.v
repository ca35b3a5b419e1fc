module pair(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sky130_fd_sc_hd__nand2_1 _0_ (
    .A(a),
    .B(1'bx),
    .Y(y)
  );
endmodule
