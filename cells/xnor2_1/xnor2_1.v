// whorl verilog --lib build/views/whorlgen__tt_025C_1v80.lib --stick cells/xnor2_1/xnor2_1.stick --out build/views/xnor2_1/xnor2_1.v
// specify delays: cell_rise and cell_fall of build/views/whorlgen__tt_025C_1v80.lib at input slew 0.1317 ns (index_1 point 4 of 7) and load 0.016 pF (index_2 point 5 of 7),
// the entry nearest 0.1 ns and four times the capacitance of B (0.01901 pF)
`timescale 1ns / 1ps

`celldefine
module xnor2_1 (
    A,
    B,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Y
);
    input A;
    input B;
    output Y;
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

    wire Y_logic;
    assign Y_logic = !(A ^ B);
    buf (Y, Y_logic);

    specify
        if (B) (A +=> Y) = (0.206804, 0.203353);
        if (!B) (A -=> Y) = (0.326541, 0.157208);
        if (A) (B +=> Y) = (0.207698, 0.215112);
        if (!A) (B -=> Y) = (0.335559, 0.16313);
    endspecify
endmodule
`endcelldefine
