// each specify path of the case model, taken once; the delays are those of
// whorlgen_case__tt_025C_1v80.lib at its stated entry, rounded to 1 ps
`timescale 1ns / 1ps
module xor2_1_tb;
    reg A = 0;
    reg B = 0;
    wire X;
    integer failures = 0;

    xor2_1 dut (.A(A), .B(B), .X(X));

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
        expect_edge(0.150, 1, "A rises with B low");
        #1 B = 1;
        expect_edge(0.100, 0, "B rises with A high");
        #1 A = 0;
        expect_edge(0.173, 1, "A falls with B high");
        #1 B = 0;
        expect_edge(0.111, 0, "B falls with A low");
        if (failures == 0) $display("views tb: pass");
        $finish;
    end
endmodule
