// ----------------------------------------------------------------------
// encoder_check.sv    self-checking Verilator testbench of the encoder
// ----------------------------------------------------------------------

`timescale 1ps/1ps

module encoder_check;

    localparam int SAMPLE_PS = 500;
    localparam int PATTERNS  = 128;
    localparam int EDGES     = 512;
    localparam int SETTLE_PS = 100;

    // Lane latencies in samples, from the edge that takes the raw bits to
    // the CLK_EVEN edge that presents the code
    localparam int LATENCY_EVEN = 4;
    localparam int LATENCY_ODD  = 3;

    // Record layout in samples: power-up reset, every pattern in order, every
    // pattern scrambled so that each lands in the other lane, then a mixed
    // record with two resets in its middle.
    localparam int FIRST_PASS  = 8;
    localparam int SECOND_PASS = FIRST_PASS + PATTERNS;
    localparam int MIXED       = SECOND_PASS + PATTERNS;
    localparam int MIXED_COUNT = 96;
    localparam int SAMPLES     = MIXED + MIXED_COUNT + 8;

    logic [6:0] t;
    logic       clk_even;
    logic       clk_odd;
    logic       rst_n;
    wire  [2:0] d_even;
    wire  [2:0] d_odd;

    encoder dut (
        .T        (t),
        .CLK_EVEN (clk_even),
        .CLK_ODD  (clk_odd),
        .RST_N    (rst_n),
        .D_EVEN   (d_even),
        .D_ODD    (d_odd)
    );

    // ------------------------------------------------------------ reference equations

    function automatic logic majority(input logic a, input logic b, input logic c);
        return (a & b) | (b & c) | (a & c);
    endfunction

    // Below T0 reads as 1 and above T6 as 0.
    function automatic logic [6:0] corrected(input logic [6:0] raw);
        logic [6:0] c;
        for (int k = 0; k < 7; k++) begin
            logic below = (k == 0) ? 1'b1 : raw[k-1];
            logic above = (k == 6) ? 1'b0 : raw[k+1];
            c[k] = majority(below, raw[k], above);
        end
        return c;
    endfunction

    function automatic logic [2:0] expected_gray(input logic [6:0] raw);
        logic [6:0] c = corrected(raw);
        logic       g2 = c[3];
        logic       g1 = c[1] & ~c[5];
        logic       g0 = (c[0] & ~c[2]) | (c[4] & ~c[6]);
        return {g2, g1, g0};
    endfunction

    // ------------------------------------------------------------ pattern classes

    function automatic logic [6:0] thermometer(input int count);
        return 7'((1 << count) - 1);
    endfunction

    function automatic bit is_code(input logic [6:0] raw);
        for (int n = 0; n <= 7; n++)
            if (raw == thermometer(n)) return 1;
        return 0;
    endfunction

    // One 0 below the top 1 of a thermometer code
    function automatic bit is_bubble(input logic [6:0] raw);
        for (int n = 2; n <= 7; n++)
            for (int j = 0; j < n - 1; j++)
                if (raw == (thermometer(n) & ~(7'd1 << j))) return 1;
        return 0;
    endfunction

    // One 1 above a thermometer code, with a 0 between
    function automatic bit is_sparkle(input logic [6:0] raw);
        for (int n = 0; n <= 5; n++)
            for (int j = n + 1; j < 7; j++)
                if (raw == (thermometer(n) | (7'd1 << j))) return 1;
        return 0;
    endfunction

    // ------------------------------------------------------------ record

    logic [6:0] samples [SAMPLES];
    int unsigned state;

    initial begin
        for (int s = 0; s < SAMPLES; s++)
            samples[s] = thermometer(s % 8);
        for (int p = 0; p < PATTERNS; p++)
            samples[FIRST_PASS + p] = 7'(p);

        // 37 is odd, so this visits every pattern, each in the lane opposite
        // to the first pass
        for (int i = 0; i < PATTERNS; i++)
            samples[SECOND_PASS + i] = 7'((37 * i + 11) % PATTERNS);

        // codes with bubbles and sparkles, from a fixed linear congruential draw
        state = 32'd12345;
        for (int i = 0; i < MIXED_COUNT; i++) begin
            state = state * 32'd1103515245 + 32'd12345;
            samples[MIXED + i] = thermometer(int'(state[18:16]));
            if (state[27])
                samples[MIXED + i] ^= 7'(1 << (state[30:28] % 7));
        end
    end

    // ------------------------------------------------------------ clocks and stimulus
    // Sample s is on T from s x 500 ps. The even lane edge falls in the middle
    // of each even sample and the odd edge half a lane cycle later.

    initial begin
        clk_even = 1'b0;
        #(SAMPLE_PS / 2);
        forever begin
            clk_even = 1'b1;
            #SAMPLE_PS clk_even = 1'b0;
            #SAMPLE_PS;
        end
    end

    initial begin
        clk_odd = 1'b0;
        #(3 * SAMPLE_PS / 2);
        forever begin
            clk_odd = 1'b1;
            #SAMPLE_PS clk_odd = 1'b0;
            #SAMPLE_PS;
        end
    end

    initial begin
        t = 7'b0;
        for (int s = 0; s < SAMPLES; s++) begin
            t = samples[s];
            #SAMPLE_PS;
        end
    end

    // Power-up reset, then two resets inside the mixed record (asserted at
    // 142.07 and 165.395 ns). Even edges fall at 250 ps and odd edges at
    // 750 ps modulo 1 ns. The power-up reset and the second reset are
    // released just before an even edge and the first just after one, so
    // that the lanes leave reset in either order.
    initial begin
        rst_n = 1'b0;
        #2130   rst_n = 1'b1;
        #139940 rst_n = 1'b0;
        #3210   rst_n = 1'b1;
        #20115  rst_n = 1'b0;
        #1385   rst_n = 1'b1;
    end

    // ------------------------------------------------------------ lane model
    // What each lane took at each of its edges: the raw bits once its reset
    // synchronizer has seen two edges since release, and zero before. A reset
    // clears every sample still in the registers.

    logic [6:0] taken_even [EDGES];
    logic [6:0] taken_odd  [EDGES];
    bit         real_even  [EDGES];
    bit         real_odd   [EDGES];
    int         even_edge = -1;
    int         odd_edge  = -1;
    int         since_release_even = 0;
    int         since_release_odd  = 0;

    initial
        for (int k = 0; k < EDGES; k++) begin
            taken_even[k] = 7'b0;
            taken_odd[k]  = 7'b0;
            real_even[k]  = 0;
            real_odd[k]   = 0;
        end

    always @(posedge clk_even) begin
        even_edge++;
        if (rst_n && since_release_even >= 2) begin
            taken_even[even_edge] = t;
            real_even[even_edge]  = 1;
        end
        if (rst_n) since_release_even++;
    end

    always @(posedge clk_odd) begin
        odd_edge++;
        if (rst_n && since_release_odd >= 2) begin
            taken_odd[odd_edge] = t;
            real_odd[odd_edge]  = 1;
        end
        if (rst_n) since_release_odd++;
    end

    always @(negedge rst_n) begin
        since_release_even = 0;
        since_release_odd  = 0;
        for (int k = 0; k < EDGES; k++) begin
            taken_even[k] = 7'b0;
            taken_odd[k]  = 7'b0;
            real_even[k]  = 0;
            real_odd[k]   = 0;
        end
    end

    // ------------------------------------------------------------ checks
    // Both outputs change on CLK_EVEN only. Odd edge m falls one sample after
    // even edge m, so after even edge n D_EVEN holds the sample of even edge
    // n - 2 and D_ODD that of odd edge n - 2.

    localparam int EVEN_BACK = LATENCY_EVEN / 2;
    localparam int ODD_BACK  = (LATENCY_ODD + 1) / 2;

    int  failures = 0;
    int  checks   = 0;
    bit  covered_even [PATTERNS];
    bit  covered_odd  [PATTERNS];

    task automatic compare(input string name, input logic [2:0] seen, input logic [2:0] wanted);
        checks++;
        if (seen !== wanted) begin
            failures++;
            $display("%0t ps: %s = %b, expected %b", $time, name, seen, wanted);
        end
    endtask

    task automatic check_lanes();
        logic [2:0] want_even = 3'b0;
        logic [2:0] want_odd  = 3'b0;
        if (!rst_n) begin
            compare("D_EVEN in reset", d_even, 3'b0);
            compare("D_ODD in reset", d_odd, 3'b0);
            return;
        end
        if (even_edge >= EVEN_BACK) begin
            want_even = expected_gray(taken_even[even_edge - EVEN_BACK]);
            if (real_even[even_edge - EVEN_BACK]) covered_even[taken_even[even_edge - EVEN_BACK]] = 1;
        end
        if (even_edge >= ODD_BACK) begin
            want_odd = expected_gray(taken_odd[even_edge - ODD_BACK]);
            if (real_odd[even_edge - ODD_BACK]) covered_odd[taken_odd[even_edge - ODD_BACK]] = 1;
        end
        compare("D_EVEN", d_even, want_even);
        compare("D_ODD", d_odd, want_odd);
    endtask

    always @(posedge clk_even) begin
        #SETTLE_PS;
        check_lanes();
    end

    always @(posedge clk_odd) begin
        #SETTLE_PS;
        check_lanes();
    end

    // Reset clears the outputs at once, without a clock edge.
    always @(negedge rst_n) begin
        #10;
        compare("D_EVEN after reset", d_even, 3'b0);
        compare("D_ODD after reset", d_odd, 3'b0);
    end

    // ------------------------------------------------------------ reference and coverage

    int codes;
    int bubbles;
    int sparkles;

    task automatic check_reference();
        // the equations give the plain Gray code on every thermometer code
        for (int n = 0; n <= 7; n++)
            if (expected_gray(thermometer(n)) != 3'(n ^ (n >> 1))) begin
                failures++;
                $display("reference: code %0d gives %b", n, expected_gray(thermometer(n)));
            end
        codes = 0;
        bubbles = 0;
        sparkles = 0;
        for (int p = 0; p < PATTERNS; p++) begin
            if (is_code(7'(p)))    codes++;
            if (is_bubble(7'(p)))  bubbles++;
            if (is_sparkle(7'(p))) sparkles++;
            if (!covered_even[p] || !covered_odd[p]) begin
                failures++;
                $display("pattern %b was not checked in %s", 7'(p),
                         covered_even[p] ? "the odd lane" : "the even lane");
            end
        end
        if (codes != 8 || bubbles != 21 || sparkles != 21) begin
            failures++;
            $display("pattern classes: %0d codes, %0d bubbles, %0d sparkles", codes, bubbles, sparkles);
        end
    endtask

    // ------------------------------------------------------------ result

    initial begin
        #(SAMPLES * SAMPLE_PS);
        check_reference();
        if (checks == 0) failures++;
        $display("checks = %0d", checks);
        $display("patterns checked in both lanes: %0d codes, %0d single bubbles, %0d sparkles, %0d in all",
                 codes, bubbles, sparkles, PATTERNS);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
