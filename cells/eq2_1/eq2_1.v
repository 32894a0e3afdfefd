// whorl verilog --lib build/views/whorlgen__tt_025C_1v80.lib --stick cells/eq2_1/eq2_1.stick --out build/views/eq2_1/eq2_1.v
// specify delays: cell_rise and cell_fall of build/views/whorlgen__tt_025C_1v80.lib at input slew 0.1317 ns (index_1 point 4 of 7) and load 0.016 pF (index_2 point 5 of 7),
// the entry nearest 0.1 ns and four times the capacitance of A0 (0.01895 pF)
`timescale 1ns / 1ps

`celldefine
module eq2_1 (
    A0,
    A1,
    B0,
    B1,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    EQ
);
    input A0;
    input A1;
    input B0;
    input B1;
    output EQ;
`ifdef USE_POWER_PINS
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

    wire EQ_logic;
    assign EQ_logic = !(A0 ^ B0) & !(A1 ^ B1);
    buf (EQ, EQ_logic);

    specify
        if ((!A1 & B0) & !B1) (A0 +=> EQ) = (0.588571, 0.239958);
        if ((A1 & B0) & B1) (A0 +=> EQ) = (0.446202, 0.237093);
        if ((!A1 & !B0) & !B1) (A0 -=> EQ) = (0.66793, 0.176833);
        if ((A1 & !B0) & B1) (A0 -=> EQ) = (0.557536, 0.176171);
        if ((!A0 & !B0) & B1) (A1 +=> EQ) = (0.523607, 0.212186);
        if ((A0 & B0) & B1) (A1 +=> EQ) = (0.416746, 0.213283);
        if ((!A0 & !B0) & !B1) (A1 -=> EQ) = (0.614504, 0.165887);
        if ((A0 & B0) & !B1) (A1 -=> EQ) = (0.533037, 0.166406);
        if ((A0 & !A1) & !B1) (B0 +=> EQ) = (0.586249, 0.224802);
        if ((A0 & A1) & B1) (B0 +=> EQ) = (0.444356, 0.223784);
        if ((!A0 & !A1) & !B1) (B0 -=> EQ) = (0.662969, 0.175133);
        if ((!A0 & A1) & B1) (B0 -=> EQ) = (0.551694, 0.172041);
        if ((!A0 & A1) & !B0) (B1 +=> EQ) = (0.527512, 0.223513);
        if ((A0 & A1) & B0) (B1 +=> EQ) = (0.418046, 0.224717);
        if ((!A0 & !A1) & !B0) (B1 -=> EQ) = (0.573063, 0.157799);
        if ((A0 & !A1) & B0) (B1 -=> EQ) = (0.507039, 0.158492);
    endspecify
endmodule
`endcelldefine
