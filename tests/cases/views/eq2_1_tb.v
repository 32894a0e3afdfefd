// every input of the case model in several side states and both senses, and
// two edges that leave EQ held; the delays are those of
// whorlgen_wide__tt_025C_1v80.lib at its stated entry, rounded to 1 ps
`timescale 1ns / 1ps
module eq2_1_tb;
    reg A0 = 0;
    reg A1 = 0;
    reg B0 = 0;
    reg B1 = 0;
    wire EQ;
    integer failures = 0;
    integer changes = 0;

    eq2_1 dut (.A0(A0), .A1(A1), .B0(B0), .B1(B1), .EQ(EQ));

    always @(EQ) changes = changes + 1;

    task expect_edge(input real delay, input expected, input [255:0] name);
        realtime start;
        begin
            start = $realtime;
            @(EQ);
            if (EQ !== expected || $realtime - start < delay - 0.0005 || $realtime - start > delay + 0.0005) begin
                $display("views tb: fail %0s: EQ=%b after %.3f ns, expected %b after %.3f ns", name, EQ, $realtime - start,
                         expected, delay);
                failures = failures + 1;
            end
        end
    endtask

    task expect_held(input [255:0] name);
        integer earlier;
        begin
            earlier = changes;
            #1;
            if (changes != earlier || EQ !== 0) begin
                $display("views tb: fail %0s: EQ=%b after %0d changes, expected it held at 0", name, EQ, changes - earlier);
                failures = failures + 1;
            end
        end
    endtask

    initial begin
        #1 A0 = 1;
        expect_edge(0.162, 0, "A0 rises with A1, B0 and B1 low");
        #1 B0 = 1;
        expect_edge(0.215, 1, "B0 rises with A0 high and A1 and B1 low");
        #1 A1 = 1;
        expect_edge(0.158, 0, "A1 rises with A0 and B0 high and B1 low");
        #1 B1 = 1;
        expect_edge(0.204, 1, "B1 rises with A0, A1 and B0 high");
        #1 A0 = 0;
        expect_edge(0.158, 0, "A0 falls with A1, B0 and B1 high");
        #1 B0 = 0;
        expect_edge(0.269, 1, "B0 falls with A0 low and A1 and B1 high");
        #1 A1 = 0;
        expect_edge(0.154, 0, "A1 falls with A0 and B0 low and B1 high");
        #1 A0 = 1;
        expect_held("A0 rises with A1 low and B1 high");
        A0 = 0;
        expect_held("A0 falls with A1 low and B1 high");
        B1 = 0;
        expect_edge(0.258, 1, "B1 falls with A0, A1 and B0 low");
        if (failures == 0) $display("views tb: pass");
        $finish;
    end
endmodule
