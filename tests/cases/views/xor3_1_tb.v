// every input of the case model in several side states and both senses; the
// delays are those of whorlgen_wide__tt_025C_1v80.lib at its stated entry,
// rounded to 1 ps
`timescale 1ns / 1ps
module xor3_1_tb;
    reg A = 0;
    reg B = 0;
    reg C = 0;
    wire X;
    integer failures = 0;

    xor3_1 dut (.A(A), .B(B), .C(C), .X(X));

    task expect_edge(input real delay, input expected, input [255:0] name);
        realtime start;
        begin
            start = $realtime;
            @(X);
            if (X !== expected || $realtime - start < delay - 0.0005 || $realtime - start > delay + 0.0005) begin
                $display("views tb: fail %0s: X=%b after %.3f ns, expected %b after %.3f ns", name, X, $realtime - start,
                         expected, delay);
                failures = failures + 1;
            end
        end
    endtask

    initial begin
        #1 A = 1;
        expect_edge(0.299, 1, "A rises with B and C low");
        #1 C = 1;
        expect_edge(0.106, 0, "C rises with A high and B low");
        #1 B = 1;
        expect_edge(0.233, 1, "B rises with A and C high");
        #1 A = 0;
        expect_edge(0.210, 0, "A falls with B and C high");
        #1 C = 0;
        expect_edge(0.197, 1, "C falls with A low and B high");
        #1 B = 0;
        expect_edge(0.238, 0, "B falls with A and C low");
        #1 B = 1;
        expect_edge(0.300, 1, "B rises with A and C low");
        #1 A = 1;
        expect_edge(0.190, 0, "A rises with B high and C low");
        #1 C = 1;
        expect_edge(0.184, 1, "C rises with A and B high");
        if (failures == 0) $display("views tb: pass");
        $finish;
    end
endmodule
