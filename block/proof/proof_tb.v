`timescale 1ns / 1ps

module proof_tb;
  // rows of the parity-check matrix H of the (39,32) Hsiao code: bits 31..0 are
  // the data columns, bits 38..32 the check columns
  localparam [38:0] H0 = 39'h0100001fff;
  localparam [38:0] H1 = 39'h02003fe00f;
  localparam [38:0] H2 = 39'h040fc1e0f0;
  localparam [38:0] H3 = 39'h0871ce2311;
  localparam [38:0] H4 = 39'h10b6724c22;
  localparam [38:0] H5 = 39'h20da949544;
  localparam [38:0] H6 = 39'h40ed291a88;
  localparam integer RANDOM_VECTORS = 4000;

  reg [31:0] d0, d1;
  reg [38:0] r0, r1;
  reg [15:0] a, b;
  wire [6:0] c0, c1, s0, s1;
  wire eq;

  integer seed;
  integer errors;
  integer vectors;
  integer i, j, k;
  reg [31:0] data;
  reg [6:0] check;

  proof dut (.d0(d0), .d1(d1), .r0(r0), .r1(r1), .a(a), .b(b), .c0(c0), .c1(c1), .s0(s0), .s1(s1), .eq(eq));

  function [6:0] syndrome(input [38:0] word);
    syndrome = {^(word & H6), ^(word & H5), ^(word & H4), ^(word & H3), ^(word & H2), ^(word & H1), ^(word & H0)};
  endfunction

  function [6:0] column(input integer bit_index);
    column = syndrome(39'b1 << bit_index);
  endfunction

  function integer weight(input [6:0] value);
    integer n;
    begin
      weight = 0;
      for (n = 0; n < 7; n = n + 1) weight = weight + value[n];
    end
  endfunction

  function [38:0] random_word(input integer unused);
    random_word = {$random(seed), $random(seed)};
  endfunction

  task compare;
    begin
      #1;
      vectors = vectors + 1;
      if (c0 !== syndrome({7'b0, d0}) || c1 !== syndrome({7'b0, d1})) begin
        errors = errors + 1;
        $display("proof tb: check bits c0 %b c1 %b for d0 %h d1 %h, model %b %b", c0, c1, d0, d1,
                 syndrome({7'b0, d0}), syndrome({7'b0, d1}));
      end
      if (s0 !== syndrome(r0) || s1 !== syndrome(r1)) begin
        errors = errors + 1;
        $display("proof tb: syndromes s0 %b s1 %b for r0 %h r1 %h, model %b %b", s0, s1, r0, r1,
                 syndrome(r0), syndrome(r1));
      end
      if (eq !== (a == b)) begin
        errors = errors + 1;
        $display("proof tb: eq %b for a %h b %h", eq, a, b);
      end
    end
  endtask

  initial begin
    seed = 32'h0039_0032;
    errors = 0;
    vectors = 0;

    // the matrix: distinct odd-weight columns, weight 3 for data, 13 or 14 data bits a row
    for (i = 0; i < 39; i = i + 1) begin
      if (weight(column(i)) != (i < 32 ? 3 : 1) || column(i) == 0) begin
        errors = errors + 1;
        $display("proof tb: column %0d of H has weight %0d", i, weight(column(i)));
      end
      for (j = 0; j < i; j = j + 1)
        if (column(i) == column(j)) begin
          errors = errors + 1;
          $display("proof tb: columns %0d and %0d of H are equal", j, i);
        end
    end
    for (k = 0; k < 7; k = k + 1) begin
      check = 0;
      for (i = 0; i < 32; i = i + 1) check = check + ((column(i) >> k) & 7'b1);
      if (check < 13 || check > 14) begin
        errors = errors + 1;
        $display("proof tb: row %0d of H has %0d data bits", k, check);
      end
    end

    // random vectors
    for (i = 0; i < RANDOM_VECTORS; i = i + 1) begin
      d0 = $random(seed);
      d1 = $random(seed);
      r0 = random_word(0);
      r1 = random_word(0);
      a = $random(seed);
      case (i % 4)
        0: b = $random(seed);
        1: b = a;
        default: b = a ^ (16'b1 << ({$random(seed)} % 16));
      endcase
      compare;
    end

    // codewords from the netlist's own check bits have a zero syndrome, every
    // single-bit error gives its column and every double error an even nonzero syndrome
    for (i = 0; i < 8; i = i + 1) begin
      data = $random(seed);
      d0 = data;
      d1 = ~data;
      a = data[15:0];
      b = data[15:0];
      #1;
      r0 = {c0, d0};
      r1 = {c1, d1};
      compare;
      if (s0 !== 7'b0 || s1 !== 7'b0) begin
        errors = errors + 1;
        $display("proof tb: codeword of %h has syndromes %b %b", data, s0, s1);
      end
      for (j = 0; j < 39; j = j + 1) begin
        r0 = {c0, d0} ^ (39'b1 << j);
        r1 = {c1, d1} ^ (39'b1 << ((j + 11) % 39));
        compare;
        if (s0 !== column(j) || s1 !== column((j + 11) % 39)) begin
          errors = errors + 1;
          $display("proof tb: error in bit %0d gives syndrome %b, column %b", j, s0, column(j));
        end
        k = (j + 1 + i) % 39;
        r0 = {c0, d0} ^ (39'b1 << j) ^ (39'b1 << k);
        #1;
        if (s0 === 7'b0 || weight(s0) % 2 != 0) begin
          errors = errors + 1;
          $display("proof tb: errors in bits %0d and %0d give syndrome %b", j, k, s0);
        end
      end
    end

    // every single-bit difference of the comparator's words, then every pattern of
    // equal and unequal bit pairs, which the conjunction tree sees
    for (i = 0; i < 16; i = i + 1) begin
      a = $random(seed);
      b = a ^ (16'b1 << i);
      compare;
      b = a;
      compare;
    end
    for (i = 0; i < 256; i = i + 1) begin
      a = $random(seed);
      b = a;
      for (k = 0; k < 8; k = k + 1)
        if (!i[k]) b = b ^ (16'b1 << (2 * k + ({$random(seed)} % 2)));
      compare;
    end

    if (errors == 0) begin
      $display("proof tb: pass, %0d vectors", vectors);
      $finish;
    end
    $fatal(1, "proof tb: fail, %0d errors in %0d vectors", errors, vectors);
  end
endmodule
