// ----------------------------------------------------------------------
// encoder.sv    lane capture, bubble correction and Gray coding
// ----------------------------------------------------------------------

`timescale 1ps/1ps

// Latency, counted in 2 GS/s samples from the CKP falling edge that takes a
// sample to the LANE_CLK rising edge that presents it, is 4 samples plus the
// fixed capture offset (half a sample and the ECL-to-CMOS delay) for D_EVEN,
// and 3 samples plus the same offset for D_ODD.

module encoder (
    input  wire [6:0] T,
    input  wire       CLK_EVEN,
    input  wire       CLK_ODD,
    input  wire       RST_N,
    output reg  [2:0] D_EVEN,
    output reg  [2:0] D_ODD
);

    localparam int LATENCY_EVEN = 4;
    localparam int LATENCY_ODD  = 3;

    // ------------------------------------------------------------ reset release
    // Reset is asserted at once and released through two flops per lane clock.
    reg [1:0] reset_even_sync;
    reg [1:0] reset_odd_sync;
    wire      reset_even_n = reset_even_sync[1];
    wire      reset_odd_n  = reset_odd_sync[1];

    always @(posedge CLK_EVEN or negedge RST_N)
        if (!RST_N) reset_even_sync <= 2'b00;
        else        reset_even_sync <= {reset_even_sync[0], 1'b1};

    always @(posedge CLK_ODD or negedge RST_N)
        if (!RST_N) reset_odd_sync <= 2'b00;
        else        reset_odd_sync <= {reset_odd_sync[0], 1'b1};

    // ------------------------------------------------------------ correction and coding
    function automatic [2:0] thermometer_to_gray(input [6:0] raw);
        reg [8:0] padded;
        reg [6:0] fixed;
        integer   k;
        begin
            padded = {1'b0, raw, 1'b1};
            for (k = 0; k < 7; k = k + 1)
                fixed[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2])
                         | (padded[k] & padded[k+2]);
            thermometer_to_gray = {fixed[3],
                                   fixed[1] & ~fixed[5],
                                   (fixed[0] & ~fixed[2]) | (fixed[4] & ~fixed[6])};
        end
    endfunction

    // ------------------------------------------------------------ lane registers
    reg [6:0] raw_even;
    reg [2:0] gray_even;
    reg [6:0] raw_odd;
    reg [2:0] gray_odd;

    // ------------------------------------------------------------ even lane

    always @(posedge CLK_EVEN or negedge reset_even_n)
        if (!reset_even_n) begin
            raw_even  <= 7'b0;
            gray_even <= 3'b0;
            D_EVEN    <= 3'b0;
            D_ODD     <= 3'b0;
        end else begin
            raw_even  <= T;
            gray_even <= thermometer_to_gray(raw_even);
            D_EVEN    <= gray_even;
            D_ODD     <= gray_odd;
        end

    // ------------------------------------------------------------ odd lane
    // gray_odd changes half a lane cycle before the even edge that retimes it.

    always @(posedge CLK_ODD or negedge reset_odd_n)
        if (!reset_odd_n) begin
            raw_odd  <= 7'b0;
            gray_odd <= 3'b0;
        end else begin
            raw_odd  <= T;
            gray_odd <= thermometer_to_gray(raw_odd);
        end

endmodule
