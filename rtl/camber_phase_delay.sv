// camber phase delay

module camber_phase_delay (
    input  wire s1,
    input  wire s2,
    input  wire s3,
    input  wire t13,
    input  wire t23,
    input  wire t1c,
    input  wire in3,
    input  wire rsrc,
    input  wire rsnk,
    output wire S1_SW,
    output wire S2_SW,
    output wire S3_SW,
    output wire T13_SW,
    output wire T23_SW,
    output wire T1C_SW,
    output wire IN3_SW,
    output wire IND_SW,
    output wire RSRC_SW,
    output wire RSRCD_SW,
    output wire RSNK_SW,
    output wire RSNKD_SW
);

    wire t13_tap1_stage1, t13_tap1_stage2, t13_tap1_stage3, t13_tap1_stage4, t13_tap1_n;
    wire t13_tap2_stage1, t13_tap2_stage2, t13_tap2_stage3, t13_tap2_stage4, t13_tap2;
    wire t13_tap3_stage1, t13_tap3_stage2, t13_tap3_stage3, t13_tap3_stage4, t13_tap3_n;
    wire t13_tap4_stage1, t13_tap4_stage2, t13_tap4_stage3, t13_tap4_stage4, t13_tap4;
    wire t23_tap1_stage1, t23_tap1_stage2, t23_tap1_stage3, t23_tap1_stage4, t23_tap1_n;
    wire t23_tap2_stage1, t23_tap2_stage2, t23_tap2_stage3, t23_tap2_stage4, t23_tap2;
    wire t23_tap3_stage1, t23_tap3_stage2, t23_tap3_stage3, t23_tap3_stage4, t23_tap3_n;
    wire t1c_tap1_stage1, t1c_tap1_stage2, t1c_tap1_stage3, t1c_tap1_stage4, t1c_tap1_n;
    wire t1c_tap2_stage1, t1c_tap2_stage2, t1c_tap2_stage3, t1c_tap2_stage4, t1c_tap2;
    wire in3_tap1_stage1, in3_tap1_stage2, in3_tap1_stage3, in3_tap1_stage4, in3_tap1_n;
    wire in3_tap2_stage1, in3_tap2_stage2, in3_tap2_stage3, in3_tap2_stage4, in3_tap2;
    wire rsrc_tap1_stage1, rsrc_tap1_stage2, rsrc_tap1_stage3, rsrc_tap1_stage4, rsrc_tap1_n;
    wire rsrc_tap2_stage1, rsrc_tap2_stage2, rsrc_tap2_stage3, rsrc_tap2_stage4, rsrc_tap2;
    wire rsnk_tap1_stage1, rsnk_tap1_stage2, rsnk_tap1_stage3, rsnk_tap1_stage4, rsnk_tap1_n;
    wire rsnk_tap2_stage1, rsnk_tap2_stage2, rsnk_tap2_stage3, rsnk_tap2_stage4, rsnk_tap2;

    // Each tap is a clkdlybuf4s25_1 and a clkdlybuf4s50_1 on either side of a clkinvlp_2, so a
    // rising and a falling edge both pass each delay cell once rising and once falling. Their
    // long-channel stages spread least over the corners, which keeps td within 1 to 3 ns.
    // dlygate4sd3_1 is not used, because its delay stages take a PMOS bin that fails the
    // model check at ss. Odd taps come out inverted (_n).

    // Delay transfer 1 to 3
    sky130_fd_sc_hd__clkdlybuf4s25_1 t13_tap1_delay1 (.A(t13), .X(t13_tap1_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t13_tap1_delay2 (.A(t13_tap1_stage1), .X(t13_tap1_stage2));
    sky130_fd_sc_hd__clkinvlp_2 t13_tap1_invert (.A(t13_tap1_stage2), .Y(t13_tap1_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t13_tap1_delay3 (.A(t13_tap1_stage3), .X(t13_tap1_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t13_tap1_delay4 (.A(t13_tap1_stage4), .X(t13_tap1_n));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t13_tap2_delay1 (.A(t13_tap1_n), .X(t13_tap2_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t13_tap2_delay2 (.A(t13_tap2_stage1), .X(t13_tap2_stage2));
    sky130_fd_sc_hd__clkinvlp_2 t13_tap2_invert (.A(t13_tap2_stage2), .Y(t13_tap2_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t13_tap2_delay3 (.A(t13_tap2_stage3), .X(t13_tap2_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t13_tap2_delay4 (.A(t13_tap2_stage4), .X(t13_tap2));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t13_tap3_delay1 (.A(t13_tap2), .X(t13_tap3_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t13_tap3_delay2 (.A(t13_tap3_stage1), .X(t13_tap3_stage2));
    sky130_fd_sc_hd__clkinvlp_2 t13_tap3_invert (.A(t13_tap3_stage2), .Y(t13_tap3_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t13_tap3_delay3 (.A(t13_tap3_stage3), .X(t13_tap3_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t13_tap3_delay4 (.A(t13_tap3_stage4), .X(t13_tap3_n));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t13_tap4_delay1 (.A(t13_tap3_n), .X(t13_tap4_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t13_tap4_delay2 (.A(t13_tap4_stage1), .X(t13_tap4_stage2));
    sky130_fd_sc_hd__clkinvlp_2 t13_tap4_invert (.A(t13_tap4_stage2), .Y(t13_tap4_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t13_tap4_delay3 (.A(t13_tap4_stage3), .X(t13_tap4_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t13_tap4_delay4 (.A(t13_tap4_stage4), .X(t13_tap4));

    // Delay transfer 2 to 3
    sky130_fd_sc_hd__clkdlybuf4s25_1 t23_tap1_delay1 (.A(t23), .X(t23_tap1_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t23_tap1_delay2 (.A(t23_tap1_stage1), .X(t23_tap1_stage2));
    sky130_fd_sc_hd__clkinvlp_2 t23_tap1_invert (.A(t23_tap1_stage2), .Y(t23_tap1_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t23_tap1_delay3 (.A(t23_tap1_stage3), .X(t23_tap1_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t23_tap1_delay4 (.A(t23_tap1_stage4), .X(t23_tap1_n));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t23_tap2_delay1 (.A(t23_tap1_n), .X(t23_tap2_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t23_tap2_delay2 (.A(t23_tap2_stage1), .X(t23_tap2_stage2));
    sky130_fd_sc_hd__clkinvlp_2 t23_tap2_invert (.A(t23_tap2_stage2), .Y(t23_tap2_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t23_tap2_delay3 (.A(t23_tap2_stage3), .X(t23_tap2_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t23_tap2_delay4 (.A(t23_tap2_stage4), .X(t23_tap2));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t23_tap3_delay1 (.A(t23_tap2), .X(t23_tap3_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t23_tap3_delay2 (.A(t23_tap3_stage1), .X(t23_tap3_stage2));
    sky130_fd_sc_hd__clkinvlp_2 t23_tap3_invert (.A(t23_tap3_stage2), .Y(t23_tap3_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t23_tap3_delay3 (.A(t23_tap3_stage3), .X(t23_tap3_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t23_tap3_delay4 (.A(t23_tap3_stage4), .X(t23_tap3_n));

    // Delay transfer 1 to comparator
    sky130_fd_sc_hd__clkdlybuf4s25_1 t1c_tap1_delay1 (.A(t1c), .X(t1c_tap1_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t1c_tap1_delay2 (.A(t1c_tap1_stage1), .X(t1c_tap1_stage2));
    sky130_fd_sc_hd__clkinvlp_2 t1c_tap1_invert (.A(t1c_tap1_stage2), .Y(t1c_tap1_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t1c_tap1_delay3 (.A(t1c_tap1_stage3), .X(t1c_tap1_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t1c_tap1_delay4 (.A(t1c_tap1_stage4), .X(t1c_tap1_n));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t1c_tap2_delay1 (.A(t1c_tap1_n), .X(t1c_tap2_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t1c_tap2_delay2 (.A(t1c_tap2_stage1), .X(t1c_tap2_stage2));
    sky130_fd_sc_hd__clkinvlp_2 t1c_tap2_invert (.A(t1c_tap2_stage2), .Y(t1c_tap2_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 t1c_tap2_delay3 (.A(t1c_tap2_stage3), .X(t1c_tap2_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 t1c_tap2_delay4 (.A(t1c_tap2_stage4), .X(t1c_tap2));

    // Delay input steering
    sky130_fd_sc_hd__clkdlybuf4s25_1 in3_tap1_delay1 (.A(in3), .X(in3_tap1_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 in3_tap1_delay2 (.A(in3_tap1_stage1), .X(in3_tap1_stage2));
    sky130_fd_sc_hd__clkinvlp_2 in3_tap1_invert (.A(in3_tap1_stage2), .Y(in3_tap1_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 in3_tap1_delay3 (.A(in3_tap1_stage3), .X(in3_tap1_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 in3_tap1_delay4 (.A(in3_tap1_stage4), .X(in3_tap1_n));
    sky130_fd_sc_hd__clkdlybuf4s25_1 in3_tap2_delay1 (.A(in3_tap1_n), .X(in3_tap2_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 in3_tap2_delay2 (.A(in3_tap2_stage1), .X(in3_tap2_stage2));
    sky130_fd_sc_hd__clkinvlp_2 in3_tap2_invert (.A(in3_tap2_stage2), .Y(in3_tap2_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 in3_tap2_delay3 (.A(in3_tap2_stage3), .X(in3_tap2_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 in3_tap2_delay4 (.A(in3_tap2_stage4), .X(in3_tap2));

    // Delay reference source
    sky130_fd_sc_hd__clkdlybuf4s25_1 rsrc_tap1_delay1 (.A(rsrc), .X(rsrc_tap1_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 rsrc_tap1_delay2 (.A(rsrc_tap1_stage1), .X(rsrc_tap1_stage2));
    sky130_fd_sc_hd__clkinvlp_2 rsrc_tap1_invert (.A(rsrc_tap1_stage2), .Y(rsrc_tap1_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 rsrc_tap1_delay3 (.A(rsrc_tap1_stage3), .X(rsrc_tap1_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 rsrc_tap1_delay4 (.A(rsrc_tap1_stage4), .X(rsrc_tap1_n));
    sky130_fd_sc_hd__clkdlybuf4s25_1 rsrc_tap2_delay1 (.A(rsrc_tap1_n), .X(rsrc_tap2_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 rsrc_tap2_delay2 (.A(rsrc_tap2_stage1), .X(rsrc_tap2_stage2));
    sky130_fd_sc_hd__clkinvlp_2 rsrc_tap2_invert (.A(rsrc_tap2_stage2), .Y(rsrc_tap2_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 rsrc_tap2_delay3 (.A(rsrc_tap2_stage3), .X(rsrc_tap2_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 rsrc_tap2_delay4 (.A(rsrc_tap2_stage4), .X(rsrc_tap2));

    // Delay reference sink
    sky130_fd_sc_hd__clkdlybuf4s25_1 rsnk_tap1_delay1 (.A(rsnk), .X(rsnk_tap1_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 rsnk_tap1_delay2 (.A(rsnk_tap1_stage1), .X(rsnk_tap1_stage2));
    sky130_fd_sc_hd__clkinvlp_2 rsnk_tap1_invert (.A(rsnk_tap1_stage2), .Y(rsnk_tap1_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 rsnk_tap1_delay3 (.A(rsnk_tap1_stage3), .X(rsnk_tap1_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 rsnk_tap1_delay4 (.A(rsnk_tap1_stage4), .X(rsnk_tap1_n));
    sky130_fd_sc_hd__clkdlybuf4s25_1 rsnk_tap2_delay1 (.A(rsnk_tap1_n), .X(rsnk_tap2_stage1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 rsnk_tap2_delay2 (.A(rsnk_tap2_stage1), .X(rsnk_tap2_stage2));
    sky130_fd_sc_hd__clkinvlp_2 rsnk_tap2_invert (.A(rsnk_tap2_stage2), .Y(rsnk_tap2_stage3));
    sky130_fd_sc_hd__clkdlybuf4s25_1 rsnk_tap2_delay3 (.A(rsnk_tap2_stage3), .X(rsnk_tap2_stage4));
    sky130_fd_sc_hd__clkdlybuf4s50_1 rsnk_tap2_delay4 (.A(rsnk_tap2_stage4), .X(rsnk_tap2));

    // Break T13 at two taps, make it at three
    sky130_fd_sc_hd__and2b_1 t13_gate (.A_N(t13_tap3_n), .B(t13_tap2), .X(T13_SW));

    // Make T23 at one tap, before T13 breaks, and break it at two
    // Copier 3 holds into copier 1 and then into copier 2. Made before the break, the two transfers
    // leave X3 no gap in which copier 3's held current would drive it towards a rail.
    sky130_fd_sc_hd__or2b_1 t23_gate (.A(t23_tap2), .B_N(t23_tap1_n), .X(T23_SW));

    // Make T1C on the t23 chain, which rises at the same edge
    sky130_fd_sc_hd__and2b_1 t1c_gate (.A_N(t23_tap3_n), .B(t1c_tap2), .X(T1C_SW));

    // Make references on the t13 chain, which rises at the same edge
    sky130_fd_sc_hd__and2b_1 rsrc_gate (.A_N(t13_tap3_n), .B(rsrc_tap2), .X(RSRC_SW));
    sky130_fd_sc_hd__and2b_1 rsnk_gate (.A_N(t13_tap3_n), .B(rsnk_tap2), .X(RSNK_SW));

    // Dump the unused reference, make at one tap and break at four
    sky130_fd_sc_hd__nand2b_1 rsrc_dump_gate (.A_N(rsrc_tap1_n), .B(t13_tap4), .Y(RSRCD_SW));
    sky130_fd_sc_hd__nand2b_1 rsnk_dump_gate (.A_N(rsnk_tap1_n), .B(t13_tap4), .Y(RSNKD_SW));

    // Steer the input, make at one tap and break at two
    sky130_fd_sc_hd__or2b_1 in3_gate (.A(in3_tap2), .B_N(in3_tap1_n), .X(IN3_SW));
    sky130_fd_sc_hd__nand2b_1 ind_gate (.A_N(in3_tap1_n), .B(in3_tap2), .Y(IND_SW));

    // Open samples at once, close two taps after the enable returns
    // Each closing edge coincides with a fall of t23 (S1), t1c (S3) or a reference (S2),
    // so these chains stand in for chains on s1, s2 and s3.
    sky130_fd_sc_hd__and2b_1 s1_gate (.A_N(t23_tap2), .B(s1), .X(S1_SW));
    sky130_fd_sc_hd__nor3b_1 s2_gate (.A(rsrc_tap2), .B(rsnk_tap2), .C_N(s2), .Y(S2_SW));
    sky130_fd_sc_hd__and2b_1 s3_gate (.A_N(t1c_tap2), .B(s3), .X(S3_SW));

endmodule
