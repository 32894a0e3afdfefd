// whorl verilog --lib build/views/whorlgen__tt_025C_1v80.lib --stick cells/xor3_1/xor3_1.stick --out build/views/xor3_1/xor3_1.v
// specify delays: cell_rise and cell_fall of build/views/whorlgen__tt_025C_1v80.lib at input slew 0.1317 ns (index_1 point 4 of 7) and load 0.016 pF (index_2 point 5 of 7),
// the entry nearest 0.1 ns and four times the capacitance of C (0.01951 pF)
`timescale 1ns / 1ps

`celldefine
module xor3_1 (
    A,
    B,
    C,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    X
);
    input A;
    input B;
    input C;
    output X;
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

    wire X_logic;
    assign X_logic = (A ^ B) ^ C;
    buf (X, X_logic);

    specify
        if (!B & !C) (A +=> X) = (0.49984, 0.348641);
        if (B & C) (A +=> X) = (0.390902, 0.313285);
        if (!B & C) (A -=> X) = (0.451381, 0.329047);
        if (B & !C) (A -=> X) = (0.482467, 0.285621);
        if (!A & !C) (B +=> X) = (0.494712, 0.355823);
        if (A & C) (B +=> X) = (0.389286, 0.334024);
        if (!A & C) (B -=> X) = (0.458671, 0.322762);
        if (A & !C) (B -=> X) = (0.502299, 0.283902);
        if (!A & !B) (C +=> X) = (0.330988, 0.227925);
        if (A & B) (C +=> X) = (0.330447, 0.228382);
        if (!A & B) (C -=> X) = (0.335413, 0.162667);
        if (A & !B) (C -=> X) = (0.33542, 0.162672);
    endspecify
endmodule
`endcelldefine
