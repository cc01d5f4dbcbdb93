// Readout block, first counter path: four psc12_array macros with A tied low, and every
// hit is counted on its delayed falling edge.
module readout (
    input        test_pulse,
    input        ref_in,
    input        rst_n,
    output       ref1,
    output       ref4,
    output       refd,
    output       hit,
    output [1:0] rung,
    output [7:0] count
);

  wire [3:0] sense_low;
  wire [3:0] sense;
  wire [3:0] leaf_low;
  wire [3:0] leaf;
  wire [1:0] pair;
  wire       any_sense;
  wire       hit_delayed;
  wire       strobe;
  wire [7:0] count_n;
  wire       ref_in_buffered;
  wire       ref1_sense;
  wire       ref4_sense;
  wire       ref1_low;
  wire       ref4_low;
  wire       ref1_unbuffered;
  wire       ref4_unbuffered;
  wire       ref_delay1;
  wire       refd_unbuffered;
  wire [1:0] past;
  wire [1:0] rung_latched;
  wire       reset_n;

  // sensing macros
  sg13g2_tielo tie_sense0 (.L_LO(sense_low[0]));
  sg13g2_tielo tie_sense1 (.L_LO(sense_low[1]));
  sg13g2_tielo tie_sense2 (.L_LO(sense_low[2]));
  sg13g2_tielo tie_sense3 (.L_LO(sense_low[3]));
  psc12_array sense0 (.A(sense_low[0]), .X(sense[0]));
  psc12_array sense1 (.A(sense_low[1]), .X(sense[1]));
  psc12_array sense2 (.A(sense_low[2]), .X(sense[2]));
  psc12_array sense3 (.A(sense_low[3]), .X(sense[3]));

  // one leaf gate against each array output, so every array sees the stated detector load
  // and passes the same number of stages to the ladder
  sg13g2_tielo tie_leaf0 (.L_LO(leaf_low[0]));
  sg13g2_tielo tie_leaf1 (.L_LO(leaf_low[1]));
  sg13g2_tielo tie_leaf2 (.L_LO(leaf_low[2]));
  sg13g2_tielo tie_leaf3 (.L_LO(leaf_low[3]));
  sg13g2_or2_1 leaf_sense0 (.A(sense[0]), .B(leaf_low[0]), .X(leaf[0]));
  sg13g2_or2_1 leaf_sense1 (.A(sense[1]), .B(leaf_low[1]), .X(leaf[1]));
  sg13g2_or2_1 leaf_sense2 (.A(sense[2]), .B(leaf_low[2]), .X(leaf[2]));
  sg13g2_or2_1 leaf_sense3 (.A(sense[3]), .B(leaf_low[3]), .X(leaf[3]));

  // or-tree, test_pulse at the last level
  sg13g2_or2_1 or_pair0 (.A(leaf[0]), .B(leaf[1]), .X(pair[0]));
  sg13g2_or2_1 or_pair1 (.A(leaf[2]), .B(leaf[3]), .X(pair[1]));
  sg13g2_or2_1 or_sense (.A(pair[0]), .B(pair[1]), .X(any_sense));
  sg13g2_or2_1 or_hit (.A(any_sense), .B(test_pulse), .X(hit));

  // reference structures
  // port buffers drawn here, because the flow does not buffer a port that meets a kept cell
  sg13g2_buf_1 port_ref_in (.A(ref_in), .X(ref_in_buffered));
  // each reference drives one leaf gate against its output, as the arrays do
  psc_x1 ref_psc1 (.A(ref_in_buffered), .X(ref1_sense));
  sg13g2_tielo tie_ref1 (.L_LO(ref1_low));
  sg13g2_or2_1 leaf_ref1 (.A(ref1_sense), .B(ref1_low), .X(ref1_unbuffered));
  sg13g2_buf_1 port_ref1 (.A(ref1_unbuffered), .X(ref1));
  psc4_x1 ref_psc4 (.A(ref_in_buffered), .X(ref4_sense));
  sg13g2_tielo tie_ref4 (.L_LO(ref4_low));
  sg13g2_or2_1 leaf_ref4 (.A(ref4_sense), .B(ref4_low), .X(ref4_unbuffered));
  sg13g2_buf_1 port_ref4 (.A(ref4_unbuffered), .X(ref4));

  // reference delay line, for the long-L delay on the die
  dly1_x1 ref_dly1 (.A(ref_in_buffered), .X(ref_delay1));
  dly4_x1 ref_dly4 (.A(ref_delay1), .X(refd_unbuffered));
  sg13g2_buf_1 port_refd (.A(refd_unbuffered), .X(refd));
  sg13g2_buf_1 port_rst_n (.A(rst_n), .X(reset_n));

  // commit strobe: the falling edge of hit, delayed
  dly2_x1 commit_delay (.A(hit), .X(hit_delayed));
  sg13g2_inv_1 commit_strobe (.A(hit_delayed), .Y(strobe));

  // rungs T1 and T2: each latch is set by a hit wider than its filter's threshold, until reset
  setflt_s_x1 rung1_filter (.A(hit), .X(past[0]));
  srcap_x1 rung1_latch (.S(past[0]), .RESET_B(reset_n), .Q(rung_latched[0]));
  sg13g2_buf_1 port_rung1 (.A(rung_latched[0]), .X(rung[0]));
  setflt_m_x1 rung2_filter (.A(hit), .X(past[1]));
  srcap_x1 rung2_latch (.S(past[1]), .RESET_B(reset_n), .Q(rung_latched[1]));
  sg13g2_buf_1 port_rung2 (.A(rung_latched[1]), .X(rung[1]));

  // 8-bit ripple counter
  sg13g2_dfrbp_1 count_bit0 (.CLK(strobe), .D(count_n[0]), .RESET_B(reset_n), .Q(count[0]), .Q_N(count_n[0]));
  sg13g2_dfrbp_1 count_bit1 (.CLK(count_n[0]), .D(count_n[1]), .RESET_B(reset_n), .Q(count[1]), .Q_N(count_n[1]));
  sg13g2_dfrbp_1 count_bit2 (.CLK(count_n[1]), .D(count_n[2]), .RESET_B(reset_n), .Q(count[2]), .Q_N(count_n[2]));
  sg13g2_dfrbp_1 count_bit3 (.CLK(count_n[2]), .D(count_n[3]), .RESET_B(reset_n), .Q(count[3]), .Q_N(count_n[3]));
  sg13g2_dfrbp_1 count_bit4 (.CLK(count_n[3]), .D(count_n[4]), .RESET_B(reset_n), .Q(count[4]), .Q_N(count_n[4]));
  sg13g2_dfrbp_1 count_bit5 (.CLK(count_n[4]), .D(count_n[5]), .RESET_B(reset_n), .Q(count[5]), .Q_N(count_n[5]));
  sg13g2_dfrbp_1 count_bit6 (.CLK(count_n[5]), .D(count_n[6]), .RESET_B(reset_n), .Q(count[6]), .Q_N(count_n[6]));
  sg13g2_dfrbp_1 count_bit7 (.CLK(count_n[6]), .D(count_n[7]), .RESET_B(reset_n), .Q(count[7]), .Q_N(count_n[7]));

endmodule
