// camber logic

module camber_logic (
    input  logic       CLK,
    input  logic       PD,
    input  logic       BIT,
    output logic       STROBE,
    output logic [9:0] CODE,
    output logic       VALID,
    output logic       READY,
    output logic       W1,
    output logic       W2,
    output logic       W3,
    output logic       S1_SW,
    output logic       S2_SW,
    output logic       S3_SW,
    output logic       T13_SW,
    output logic       T23_SW,
    output logic       T1C_SW,
    output logic       IN3_SW,
    output logic       IND_SW,
    output logic       RSRC_SW,
    output logic       RSRCD_SW,
    output logic       RSNK_SW,
    output logic       RSNKD_SW
);

    logic s1, s2, s3, t13, t23, t1c, in3, rsrc, rsnk;

    camber_sequencer sequencer (
        .CLK(CLK),
        .PD(PD),
        .BIT(BIT),
        .s1(s1),
        .s2(s2),
        .s3(s3),
        .t13(t13),
        .t23(t23),
        .t1c(t1c),
        .in3(in3),
        .rsrc(rsrc),
        .rsnk(rsnk),
        .w1(W1),
        .w2(W2),
        .w3(W3),
        .STROBE(STROBE),
        .CODE(CODE),
        .VALID(VALID),
        .READY(READY)
    );

    camber_phase_delay phase_delay (
        .s1(s1),
        .s2(s2),
        .s3(s3),
        .t13(t13),
        .t23(t23),
        .t1c(t1c),
        .in3(in3),
        .rsrc(rsrc),
        .rsnk(rsnk),
        .S1_SW(S1_SW),
        .S2_SW(S2_SW),
        .S3_SW(S3_SW),
        .T13_SW(T13_SW),
        .T23_SW(T23_SW),
        .T1C_SW(T1C_SW),
        .IN3_SW(IN3_SW),
        .IND_SW(IND_SW),
        .RSRC_SW(RSRC_SW),
        .RSRCD_SW(RSRCD_SW),
        .RSNK_SW(RSNK_SW),
        .RSNKD_SW(RSNKD_SW)
    );

endmodule
