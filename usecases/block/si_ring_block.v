// Budrift demo block: a 5-stage switched-current (SI) ring oscillator with
// CMOS enable input, I-V output buffer and a hard-wired 2-bit block ID.
//
//   EN -> buf_x1 -> si_vi (V-I) -> si_nor2_f1.B        (EN=1: B = logic 0, ring runs)
//   ring: si_nor2_f1 -> si_inv_f1 x3 -> si_inv_f2 (OUT1 closes the ring on nor.A)
//   si_inv_f2.OUT2 -> si_iv (I-V) -> inv_x1 -> buf_x2 -> CLK
//   tiehi -> ID1, tielo -> ID0
//   si_bias sets VBP for every slice; VBP is the Metal3 line shared by abutment
//   (IBIAS: the reference current is drawn out of it at the block edge).
// Slices are macros (CLASS BLOCK) placed exactly in one row; row cells
// (CLASS CORE) around them. Taps, fill and decap cells are added by the flow.
module si_ring_block (EN, CLK, ID0, ID1, IBIAS);
  input  EN;
  output CLK;
  output ID0;
  output ID1;
  inout  IBIAS;

  wire en_b, en_i, n0, n1, n2, n3, n4, tap_i, clk_v, clk_b;

  buf_x1      u_en_buf  (.A(EN), .X(en_b));
  si_vi       u_vi      (.IN(en_b), .OUT(en_i), .VBP(IBIAS));
  si_nor2_f1  u_s0      (.A(n4), .B(en_i), .OUT(n0), .VBP(IBIAS));
  si_inv_f1   u_s1      (.IN(n0), .OUT(n1), .VBP(IBIAS));
  si_inv_f1   u_s2      (.IN(n1), .OUT(n2), .VBP(IBIAS));
  si_inv_f1   u_s3      (.IN(n2), .OUT(n3), .VBP(IBIAS));
  si_inv_f2   u_s4      (.IN(n3), .OUT1(n4), .OUT2(tap_i), .VBP(IBIAS));
  si_iv       u_iv      (.IN(tap_i), .OUT(clk_v), .VBP(IBIAS));
  inv_x1      u_clk_inv (.A(clk_v), .Y(clk_b));
  buf_x2      u_clk_buf (.A(clk_b), .X(CLK));
  si_bias     u_bias    (.VBP(IBIAS));
  tiehi       u_id1     (.HI(ID1));
  tielo       u_id0     (.LO(ID0));
endmodule
