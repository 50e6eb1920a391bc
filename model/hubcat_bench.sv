// ----------------------------------------------------------------------
// hubcat_bench.sv    sources and waveform table around the model
// ----------------------------------------------------------------------

`timescale 1ps/1fs

module hubcat_bench;

    // ------------------------------------------------------------ source
    // As in the convert deck: each side a 50 ohm source of amplitude apin
    // around cm, against the termination to VCC at each pin, so that INP - INN
    // is termination x apin sin(2 pi fin t + phase), where termination is 1
    // for exactly 50 ohm. The clock crosses at the pins at 250 ps and every
    // 250 ps after, falling first, with 20 ps edges of 0.4 V p-p.

    real   fin_hz     = 968.75e6;
    real   apin       = 0.178;
    real   termination = 1.0;
    real   phase_deg  = 17.0;
    real   cm         = 3.1;
    real   vdd_logic  = 1.2;
    real   stop_ns    = 38.0;
    real   step_ps    = 2.0;
    string table_name = "model.txt";

    localparam real PI = 3.14159265358979323846;

    real  vid = 0.0;
    logic ckp = 1'b1;
    logic rst_n = 1'b0;

    wire [6:0] t;
    wire       clk_even, clk_odd;
    wire [2:0] d_even, d_odd;

    hubcat_model dut (
        .VID      (vid),
        .CKP      (ckp),
        .RST_N    (rst_n),
        .T        (t),
        .CLK_EVEN (clk_even),
        .CLK_ODD  (clk_odd),
        .D_EVEN   (d_even),
        .D_ODD    (d_odd)
    );

    initial begin
        void'($value$plusargs("fin_hz=%f", fin_hz));
        void'($value$plusargs("apin=%f", apin));
        void'($value$plusargs("termination=%f", termination));
        void'($value$plusargs("phase_deg=%f", phase_deg));
        void'($value$plusargs("cm=%f", cm));
        void'($value$plusargs("vdd_logic=%f", vdd_logic));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("step_ps=%f", step_ps));
        void'($value$plusargs("table=%s", table_name));
        $display("source: fin %0.6g Hz, %0.6g V at the pins, phase %0.4g deg, common mode %0.4g V",
                 fin_hz, apin, phase_deg, cm);
    end

    // ------------------------------------------------------------ stimulus

    initial forever begin
        vid = termination * apin * $sin(2.0 * PI * fin_hz * $realtime * 1e-12 + phase_deg * PI / 180.0);
        #1;
    end

    initial begin
        #250;
        forever begin
            ckp = 1'b0;
            #250;
            ckp = 1'b1;
            #250;
        end
    end

    initial #310 rst_n = 1'b1;

    // CLKP - CLKN at the pins, for the table
    function automatic real clock_at(input real t_ps);
        real phase;
        phase = t_ps - 500.0 * $floor(t_ps / 500.0);
        if (t_ps < 240.0)  return 0.2;
        if (phase < 10.0)  return -0.2 + 0.4 * (phase + 10.0) / 20.0;
        if (phase < 240.0) return 0.2;
        if (phase < 260.0) return 0.2 - 0.4 * (phase - 240.0) / 20.0;
        if (phase < 490.0) return -0.2;
        return -0.2 + 0.4 * (phase - 490.0) / 20.0;
    endfunction

    // ------------------------------------------------------------ table
    // The columns of the convert deck's wrdata: time, INP - INN, CLKP - CLKN,
    // LANE_CLK, D_EVEN[0:2], D_ODD[0:2], T0 to T6 and CLK_ODD, in volts.

    function automatic real level(input logic value);
        return value === 1'b1 ? vdd_logic : 0.0;
    endfunction

    integer table_file;

    initial begin
        #0.5;
        table_file = $fopen(table_name, "w");
        if (table_file == 0)
            $fatal(1, "bench: cannot write %s", table_name);
        while ($realtime < stop_ns * 1e3) begin
            $fwrite(table_file, "%.6e %.6e %.3f %.3f", ($realtime - 0.5) * 1e-12, vid,
                    clock_at($realtime - 0.5), level(clk_even));
            for (int k = 0; k < 3; k++) $fwrite(table_file, " %.3f", level(d_even[k]));
            for (int k = 0; k < 3; k++) $fwrite(table_file, " %.3f", level(d_odd[k]));
            for (int k = 0; k < 7; k++) $fwrite(table_file, " %.3f", level(t[k]));
            $fwrite(table_file, " %.3f\n", level(clk_odd));
            #(step_ps);
        end
        $fclose(table_file);
        $finish;
    end

endmodule
