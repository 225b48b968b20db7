// Budrift demo block: a quiet SI clock source with its phase detector and a
// small SI request arbiter, written as source from the library's cells (every
// cell of the library appears at least once).
//
// Three switched-current (SI) domains, each one abutted row of slices sharing
// its bias line (Metal3, by abutment; the reference currents are block pins):
//
// 1. DCO (bias from the 4-bit binary-weighted bank, reference current IREF):
//      si_dco_bank_lo | si_dco_bank_hi set VBP = (2 + CODE) * Iu for the ring.
//      EN -> buf_x2 -> si_vi (V-I) -> si_nor2_f1.B    (EN = 1: B = 0, ring runs)
//      ring: si_nor2_f1 -> si_dco_stage x2 (abutted: IN/OUT join at the edge) -> si_inv_f1
//            -> si_inv_f2 (OUT1 closes the ring on A)
//      si_inv_f2.OUT2 -> si_iv (I-V) -> inv_x2 -> tbuf_c50f -> CLK (50 fF pad)
//      CODE3..0 -> buf_x1 -> bank switches B0..B3
// 2. Bang-bang phase detector (cascode bias si_cascode_bias, pins IBIAS_C/IBIAS_CC):
//      DCO clock -> inv_x1 -> si_vi -> si_inv_f1c x2 -> S,
//      REF -> buf_x1 -> si_vi -> si_inv_f2c -> si_nor2_f1c (both its outputs) -> R
//      (two cascoded inversions in each path, issue 16), si_latch_rs;
//      Q -> si_iv -> buf_x4 -> UP, QB -> si_iv -> buf_x2 -> DN
//      (UP = 1: the DCO edge came first; see usecases/pd for the slice)
// 3. Fixed-priority arbiter of three requests (si_bias, pin IBIAS), REQ0 first.
//      The V-I translators invert: a = !REQ0, b = !REQ1, c = !REQ2 (currents).
//      si_inv_f3(a)        -> x1..x3 = REQ0
//      si_nor2_f2(x1, b)   -> g1, g2 = !REQ0 & REQ1
//      si_nor3_f2(x2, c, g1) -> h1, h2 = !REQ0 & !REQ1 & REQ2       (grant 2)
//      si_nor3_f1(x3, g2, h1) -> k   = !REQ0 & !REQ1 & !REQ2        (idle)
//      si_iv(h2) -> gnt2_n, si_iv(k) -> busy_v (the I-V translators invert)
//    CMOS: GNT0 = inv_x8(inv_x1(REQ0)); BUSY = buf_x8(busy_v) (the block's heaviest output drivers);
//      GNT1 = nor2_x1(REQ0, nand2_x1(busy_v, gnt2_n)) = !REQ0 & REQ1
//      GNT2 = inv_x4(nand3_x1(nor3_x1(gnt2_n, REQ0, REQ1), busy_v, REQ2)) = !REQ0 & !REQ1 & REQ2
//      (the CMOS cone re-derives the SI grant from the requests; same function as !gnt2_n)
//    Status: SOLO_N = nand2_x1(busy_v, aoi21_x1(REQ0, REQ1, inv_x1(oai21_x1(REQ0, REQ1, REQ2))))
//      = !(exactly one request)
// 4. One TDC slice (si_tdc_slice, issue 14; its own bias diode on VBP: pin IBIAS_T, draw 20 uA):
//      START -> buf_x1 -> si_vi -> IN (the V-I inverts: START falling starts the delay line)
//      STOPN -> buf_x4 -> STOPN (D samples IN while STOPN is high, holds once it falls)
//      D -> buf_x1 -> TDC_D;  OUT -> si_iv -> buf_x1 -> TDC_OUT (the I-V terminates the current)
// 5. The SI bang-bang phase-detector slice (si_bbpd, issue 14; its own bias diode on VBP: pin
//    IBIAS_B, draw 20 uA) on the same clocks as the cascoded detector of 2:
//      clk_pd -> A, ref_b -> B (CMOS); UP -> buf_x1 -> BB_UP, DN -> buf_x1 -> BB_DN
// 6. The static-CMOS PFD (pfd, issue 14; a two-row block) on the same clocks:
//      clk_pd -> A, ref_b -> B; UP -> buf_x1 -> PF_UP, DN -> buf_x1 -> PF_DN
// tiehi/tielo give a 2-bit block ID; decap_8/decap_4 are the block's
// decoupling budget (placed by the placer). Taps and fill are added by the flow.
module budrift_block (EN, CODE0, CODE1, CODE2, CODE3, REF, REQ0, REQ1, REQ2, START, STOPN, CLK, UP, DN, GNT0, GNT1, GNT2,
                      BUSY, SOLO_N, ID0, ID1, TDC_D, TDC_OUT, BB_UP, BB_DN, IREF, IBIAS, IBIAS_C, IBIAS_CC, IBIAS_T,
                      IBIAS_B, PF_UP, PF_DN);
  input  EN;
  input  CODE0, CODE1, CODE2, CODE3;
  input  REF;
  input  REQ0, REQ1, REQ2;
  input  START, STOPN;
  output CLK;
  output UP;
  output DN;
  output GNT0;
  output GNT1;
  output GNT2;
  output BUSY;
  output SOLO_N;
  output ID0;
  output ID1;
  output TDC_D, TDC_OUT;
  output BB_UP, BB_DN;
  output PF_UP, PF_DN;
  inout  IREF;
  inout  IBIAS;
  inout  IBIAS_C;
  inout  IBIAS_CC;
  inout  IBIAS_T;
  inout  IBIAS_B;

  // ---- 1. DCO ----------------------------------------------------------------
  wire en_b, en_i, r0, r1, r2, r3, r4, tap_i, clk_v, clk_n, vbp_dco;
  wire code_b0, code_b1, code_b2, code_b3;

  buf_x1          u_code_buf0 (.A(CODE0), .X(code_b0));
  buf_x1          u_code_buf1 (.A(CODE1), .X(code_b1));
  buf_x1          u_code_buf2 (.A(CODE2), .X(code_b2));
  buf_x1          u_code_buf3 (.A(CODE3), .X(code_b3));
  si_dco_bank_lo  u_bank_lo   (.IREF(IREF), .B0(code_b0), .B1(code_b1), .VBP(vbp_dco));
  si_dco_bank_hi  u_bank_hi   (.IREF(IREF), .B2(code_b2), .B3(code_b3), .VBP(vbp_dco));
  buf_x2          u_en_buf    (.A(EN), .X(en_b));
  si_vi           u_en_vi     (.IN(en_b), .OUT(en_i), .VBP(vbp_dco));
  si_nor2_f1      u_ring0     (.A(r4), .B(en_i), .OUT(r0), .VBP(vbp_dco));
  si_dco_stage    u_ring1     (.IN(r0), .OUT(r1), .VBP(vbp_dco));
  si_dco_stage    u_ring2     (.IN(r1), .OUT(r2), .VBP(vbp_dco));
  si_inv_f1       u_ring3     (.IN(r2), .OUT(r3), .VBP(vbp_dco));
  si_inv_f2       u_ring4     (.IN(r3), .OUT1(r4), .OUT2(tap_i), .VBP(vbp_dco));
  si_iv           u_clk_iv    (.IN(tap_i), .OUT(clk_v), .VBP(vbp_dco));
  inv_x2          u_clk_inv   (.A(clk_v), .Y(clk_n));
  tbuf_c50f       u_clk_drv   (.A(clk_n), .Y(CLK));

  // ---- 2. phase detector ---------------------------------------------------------
  wire clk_pd, ref_b, pd_s, pd_r, pd_q, pd_qb, up_v, dn_v, pd_s0, pd_s1, pd_r0, pd_r1, pd_r2;

  si_cascode_bias u_pd_bias   (.VBP(IBIAS_C), .VBPC(IBIAS_CC));
  inv_x1          u_pd_ckinv  (.A(clk_n), .Y(clk_pd));
  si_vi           u_pd_vick   (.IN(clk_pd), .OUT(pd_s0), .VBP(IBIAS_C));
  si_inv_f1c      u_pd_s1     (.IN(pd_s0), .OUT(pd_s1), .VBP(IBIAS_C), .VBPC(IBIAS_CC));
  si_inv_f1c      u_pd_s2     (.IN(pd_s1), .OUT(pd_s), .VBP(IBIAS_C), .VBPC(IBIAS_CC));
  buf_x1          u_ref_buf   (.A(REF), .X(ref_b));
  si_vi           u_pd_viref  (.IN(ref_b), .OUT(pd_r0), .VBP(IBIAS_C));
  si_inv_f2c      u_pd_r1     (.IN(pd_r0), .OUT1(pd_r1), .OUT2(pd_r2), .VBP(IBIAS_C), .VBPC(IBIAS_CC));
  si_nor2_f1c     u_pd_r2     (.A(pd_r1), .B(pd_r2), .OUT(pd_r), .VBP(IBIAS_C), .VBPC(IBIAS_CC));
  si_latch_rs     u_pd_latch  (.S(pd_s), .R(pd_r), .Q(pd_q), .QB(pd_qb), .VBP(IBIAS_C));
  si_iv           u_pd_ivup   (.IN(pd_q), .OUT(up_v), .VBP(IBIAS_C));
  si_iv           u_pd_ivdn   (.IN(pd_qb), .OUT(dn_v), .VBP(IBIAS_C));
  buf_x4          u_up_buf    (.A(up_v), .X(UP));
  buf_x2          u_dn_buf    (.A(dn_v), .X(DN));

  // ---- 3. arbiter ------------------------------------------------------------------
  wire ra, rb, rc, x1, x2, x3, g1, g2, h1, h2, k, gnt2_n, busy_v, g1_n, g2_c, g2_n, gnt0_n;

  si_bias         u_arb_bias  (.VBP(IBIAS));
  si_vi           u_arb_vi0   (.IN(REQ0), .OUT(ra), .VBP(IBIAS));
  si_vi           u_arb_vi1   (.IN(REQ1), .OUT(rb), .VBP(IBIAS));
  si_vi           u_arb_vi2   (.IN(REQ2), .OUT(rc), .VBP(IBIAS));
  si_inv_f3       u_arb_fan   (.IN(ra), .OUT1(x1), .OUT2(x2), .OUT3(x3), .VBP(IBIAS));
  si_nor2_f2      u_arb_g1    (.A(x1), .B(rb), .OUT1(g1), .OUT2(g2), .VBP(IBIAS));
  si_nor3_f2      u_arb_g2    (.A(x2), .B(rc), .C(g1), .OUT1(h1), .OUT2(h2), .VBP(IBIAS));
  si_nor3_f1      u_arb_idle  (.A(x3), .B(g2), .C(h1), .OUT(k), .VBP(IBIAS));
  si_iv           u_arb_iv2   (.IN(h2), .OUT(gnt2_n), .VBP(IBIAS));
  si_iv           u_arb_ivk   (.IN(k), .OUT(busy_v), .VBP(IBIAS));
  inv_x1          u_gnt0_inv  (.A(REQ0), .Y(gnt0_n));
  inv_x8          u_gnt0_drv  (.A(gnt0_n), .Y(GNT0));
  nand2_x1        u_gnt1_nand (.A(busy_v), .B(gnt2_n), .Y(g1_n));
  nor2_x1         u_gnt1_nor  (.A(REQ0), .B(g1_n), .Y(GNT1));
  nor3_x1         u_gnt2_nor  (.A(gnt2_n), .B(REQ0), .C(REQ1), .Y(g2_c));
  nand3_x1        u_gnt2_nand (.A(g2_c), .B(busy_v), .C(REQ2), .Y(g2_n));
  inv_x4          u_gnt2_inv  (.A(g2_n), .Y(GNT2));
  buf_x8          u_busy_buf  (.A(busy_v), .X(BUSY));
  // request status beside the grants (CMOS): SOLO_N = !(exactly one request)
  wire two_n, two, multi_n;
  oai21_x1        u_two       (.A1(REQ0), .A2(REQ1), .B1(REQ2), .Y(two_n));
  inv_x1          u_two_inv   (.A(two_n), .Y(two));
  aoi21_x1        u_multi     (.A1(REQ0), .A2(REQ1), .B1(two), .Y(multi_n));
  nand2_x1        u_solo      (.A(busy_v), .B(multi_n), .Y(SOLO_N));

  // ---- 4. TDC slice ---------------------------------------------------------------
  wire start_b, start_i, stop_b, slice_d, slice_o, slice_ov;

  buf_x1          u_start_buf (.A(START), .X(start_b));
  si_vi           u_tdc_vi    (.IN(start_b), .OUT(start_i), .VBP(IBIAS_T));
  buf_x4          u_stop_buf  (.A(STOPN), .X(stop_b));
  si_tdc_slice    u_tdc       (.IN(start_i), .STOPN(stop_b), .OUT(slice_o), .D(slice_d), .VBP(IBIAS_T));
  si_iv           u_tdc_iv    (.IN(slice_o), .OUT(slice_ov), .VBP(IBIAS_T));
  buf_x1          u_tdc_dbuf  (.A(slice_d), .X(TDC_D));
  buf_x1          u_tdc_obuf  (.A(slice_ov), .X(TDC_OUT));

  // ---- 5. bang-bang phase-detector slice ------------------------------------------
  wire bbpd_up, bbpd_dn;

  si_bbpd         u_bbpd      (.A(clk_pd), .B(ref_b), .UP(bbpd_up), .DN(bbpd_dn), .VBP(IBIAS_B));
  buf_x1          u_bb_upbuf  (.A(bbpd_up), .X(BB_UP));
  buf_x1          u_bb_dnbuf  (.A(bbpd_dn), .X(BB_DN));

  // ---- 6. static-CMOS PFD ----------------------------------------------------
  wire pfd_up, pfd_dn;
  pfd             u_pfd       (.A(clk_pd), .B(ref_b), .UP(pfd_up), .DN(pfd_dn));
  buf_x1          u_pf_upbuf  (.A(pfd_up), .X(PF_UP));
  buf_x1          u_pf_dnbuf  (.A(pfd_dn), .X(PF_DN));

  // ---- block ID, decoupling ----------------------------------------------------
  tiehi           u_id1       (.HI(ID1));
  tielo           u_id0       (.LO(ID0));
  decap_8         u_dcap0     ();
  decap_8         u_dcap1     ();
  decap_4         u_dcap2     ();
  decap_4         u_dcap3     ();
endmodule
