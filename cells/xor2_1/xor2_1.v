// whorl verilog --lib build/views/whorlgen__tt_025C_1v80.lib --stick cells/xor2_1/xor2_1.stick --out build/views/xor2_1/xor2_1.v
// specify delays: cell_rise and cell_fall of build/views/whorlgen__tt_025C_1v80.lib at input slew 0.1317 ns (index_1 point 4 of 7) and load 0.016 pF (index_2 point 5 of 7),
// the entry nearest 0.1 ns and four times the capacitance of B (0.01914 pF)
`timescale 1ns / 1ps

`celldefine
module xor2_1 (
    A,
    B,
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
    assign X_logic = A ^ B;
    buf (X, X_logic);

    specify
        if (!B) (A +=> X) = (0.329538, 0.213214);
        if (B) (A -=> X) = (0.318354, 0.162167);
        if (!A) (B +=> X) = (0.329535, 0.221979);
        if (A) (B -=> X) = (0.334869, 0.160764);
    endspecify
endmodule
`endcelldefine
