// ----------------------------------------------------------------------
// encoder_reset.sv    encoder reset and Gray code test
// ----------------------------------------------------------------------

`timescale 1ps/1ps

module encoder_reset;

    localparam int SAMPLE_PS = 500;
    localparam int SAMPLES   = 40;

    reg  [6:0] t;
    reg        clk_even;
    reg        clk_odd;
    reg        rst_n;
    wire [2:0] d_even;
    wire [2:0] d_odd;

    reg  [6:0] samples [0:SAMPLES-1];
    integer    unknown_outputs;
    integer    failures;
    integer    checks;
    integer    edge_index;
    integer    s;
    integer    even_sample;
    integer    odd_sample;

    encoder dut (
        .T        (t),
        .CLK_EVEN (clk_even),
        .CLK_ODD  (clk_odd),
        .RST_N    (rst_n),
        .D_EVEN   (d_even),
        .D_ODD    (d_odd)
    );

    // ------------------------------------------------------------ reference
    function automatic [2:0] gray_of_count(input integer count);
        gray_of_count = count[2:0] ^ (count[2:0] >> 1);
    endfunction

    function automatic [2:0] expected_gray(input [6:0] raw);
        reg [8:0] padded;
        integer   k;
        integer   count;
        begin
            padded = {1'b0, raw, 1'b1};
            count  = 0;
            for (k = 0; k < 7; k = k + 1)
                if (padded[k] + padded[k+1] + padded[k+2] >= 2) count = count + 1;
            expected_gray = gray_of_count(count);
        end
    endfunction

    // ------------------------------------------------------------ clocks
    // Lane edges fall in the middle of each 500 ps sample window.
    initial begin
        clk_even = 1'b0;
        #(SAMPLE_PS / 2);
        forever begin
            clk_even = 1'b1;
            #SAMPLE_PS clk_even = 1'b0;
            #SAMPLE_PS;
        end
    end

    always @(clk_even) clk_odd = ~clk_even;

    // ------------------------------------------------------------ stimulus
    // Full codes 0 to 7, two single bubbles and a double bubble.
    initial begin
        for (s = 0; s < SAMPLES; s = s + 1)
            case (s % 10)
                0: samples[s] = 7'b0000000;
                1: samples[s] = 7'b0000001;
                2: samples[s] = 7'b0000011;
                3: samples[s] = 7'b0001011;
                4: samples[s] = 7'b0001111;
                5: samples[s] = 7'b0010111;
                6: samples[s] = 7'b0111111;
                7: samples[s] = 7'b1111111;
                8: samples[s] = 7'b0000111;
                9: samples[s] = 7'b0011111;
            endcase

        t     = 7'bx;
        rst_n = 1'b1;
        #100 rst_n = 1'b0;
        #3000 rst_n = 1'b1;

        for (s = 0; s < SAMPLES; s = s + 1) begin
            t = samples[s];
            #SAMPLE_PS;
        end
        t = 7'b0;
    end

    // ------------------------------------------------------------ checks
    // Sample s is on T from 3.1 ns + s x 500 ps, so lane edge s + 6 takes it.
    initial begin
        unknown_outputs = 0;
        failures        = 0;
        checks          = 0;
        @(negedge rst_n);
        #1;
        forever begin
            if (^{d_even, d_odd} === 1'bx) unknown_outputs = unknown_outputs + 1;
            #50;
        end
    end

    always @(posedge clk_even) begin
        #20;
        edge_index = ($time - 20 - SAMPLE_PS / 2) / SAMPLE_PS;
        even_sample = edge_index - 6 - dut.LATENCY_EVEN;
        odd_sample  = edge_index - 6 - dut.LATENCY_ODD;

        // The first samples after release fall inside the reset synchronizer.
        if (even_sample >= 4 && odd_sample < SAMPLES) begin
            checks = checks + 2;
            if (d_even !== expected_gray(samples[even_sample])) begin
                failures = failures + 1;
                $display("sample %0d: D_EVEN %b, expected %b", even_sample, d_even,
                         expected_gray(samples[even_sample]));
            end
            if (d_odd !== expected_gray(samples[odd_sample])) begin
                failures = failures + 1;
                $display("sample %0d: D_ODD %b, expected %b", odd_sample, d_odd,
                         expected_gray(samples[odd_sample]));
            end
        end
    end

    // ------------------------------------------------------------ result
    initial begin
        #(250 + SAMPLE_PS * (SAMPLES + 24));
        if (checks == 0) failures = failures + 1;
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        if (unknown_outputs != 0 || failures != 0) $fatal(1, "encoder test failed");
        $finish;
    end

endmodule
