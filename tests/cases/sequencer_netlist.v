/* A tiny mapped netlist in the form that Yosys writes */
module tiny(IN_A, IN_B, OUT);
  input IN_A;
  wire IN_A;
  input IN_B;
  wire IN_B;
  output OUT;
  wire OUT;
  wire [1:0] mid;
  test_nand2 _1_ (
    .Y(mid[0]),
    .A(IN_A),
    .B(IN_B)
  );
  test_inv \inv$out  (
    .A(mid[0]),
    .Y(OUT)
  );
endmodule
