// ----------------------------------------------------------------------
// hubcat_model.sv    real-number model of the HUBCAT converter
// ----------------------------------------------------------------------

`timescale 1ps/1fs

module hubcat_model (
    input  real        VID,
    input  logic       CKP,
    input  logic       RST_N,
    output logic [6:0] T,
    output logic       CLK_EVEN,
    output logic       CLK_ODD,
    output logic [2:0] D_EVEN,
    output logic [2:0] D_ODD
);

    // ------------------------------------------------------------ parameters
    // The model bench sets the first nine from its block runs at the
    // corner, by plusarg. The four timing values below them are the
    // converter's at tt and move no code away from the metastability window.

    real pole1_ghz     = 19.0;     // tree, terminated source to preamp input
    real pole2_ghz     = 0.0;      // 0 for a one-pole tree
    real tree_gain     = 1.0;      // pins to preamp input at DC
    real threshold [7] = '{-0.15, -0.10, -0.05, 0.0, 0.05, 0.10, 0.15};
    real tau_ps        = 12.0;     // latch regeneration time constant
    real t90_ps        = 125.0;    // clock edge to 90% of the latch swing ...
    real overdrive     = 5.0e-3;   // ... at this overdrive at the preamp input
    real aperture_ps   = -40.0;    // sampling instant after the CLKP - CLKN falling crossing
    real lag_ps        = 0.0;      // comparator stage in overload, 0 for none
    real hold_ps       = 250.0;    // clock edge to the slave closing
    real bit_delay_ps  = 20.0;     // clock pins to latch clock, and ECL to CMOS
    real lane_delay_ps = 384.0;    // clock pins to lane clock at the lane registers
    int  seed          = 1;        // of the undecided levels

    localparam real PI   = 3.14159265358979323846;
    localparam real STEP = 1.0;    // ps
    localparam int  DEPTH = 1024;  // ps of tree output kept

    real window;                   // metastability window at the preamp input
    int  draw;

    initial begin
        void'($value$plusargs("pole1_ghz=%f", pole1_ghz));
        void'($value$plusargs("pole2_ghz=%f", pole2_ghz));
        void'($value$plusargs("tree_gain=%f", tree_gain));
        void'($value$plusargs("threshold0=%f", threshold[0]));
        void'($value$plusargs("threshold1=%f", threshold[1]));
        void'($value$plusargs("threshold2=%f", threshold[2]));
        void'($value$plusargs("threshold3=%f", threshold[3]));
        void'($value$plusargs("threshold4=%f", threshold[4]));
        void'($value$plusargs("threshold5=%f", threshold[5]));
        void'($value$plusargs("threshold6=%f", threshold[6]));
        void'($value$plusargs("tau_ps=%f", tau_ps));
        void'($value$plusargs("t90_ps=%f", t90_ps));
        void'($value$plusargs("overdrive=%f", overdrive));
        void'($value$plusargs("aperture_ps=%f", aperture_ps));
        void'($value$plusargs("lag_ps=%f", lag_ps));
        void'($value$plusargs("hold_ps=%f", hold_ps));
        void'($value$plusargs("bit_delay_ps=%f", bit_delay_ps));
        void'($value$plusargs("lane_delay_ps=%f", lane_delay_ps));
        void'($value$plusargs("seed=%d", seed));
        draw = seed;
        if (pole1_ghz <= 0.0 || tau_ps <= 0.0 || overdrive <= 0.0 || tree_gain <= 0.0)
            $fatal(1, "model: a pole, tau_ps, overdrive and tree_gain must be positive");
        if (lag_ps < 0.0)
            $fatal(1, "model: lag_ps must not be negative");
        // t90 = t90_ps + tau ln(overdrive / v) reaches hold_ps at v = window
        window = overdrive * $exp(-(hold_ps - t90_ps) / tau_ps);
        $display("window_uv = %0.6g", window * 1e6);
    end

    // ------------------------------------------------------------ tree and comparator lag
    // Each pole is advanced exactly over a step, with the input linear across
    // it: y' = (u - y) / tau gives y1 = u1 - s tau + (y0 - u0 + s tau) e^(-h/tau),
    // where s is the input's slope.
    //
    // The preamp and master lag the tree in overload, which compresses the
    // codes at high input frequency. Each comparator sees x' = (v - x) / lag
    // with v the tree output, its own threshold taken off after. The stage is
    // linear, so it is run once on the tree output and kept with it.

    function automatic real pole_step(input real y0, input real u0, input real u1, input real tau);
        real slope;
        slope = (u1 - u0) / STEP;
        if (tau <= 0.0) return u1;
        return u1 - slope * tau + (y0 - u0 + slope * tau) * $exp(-STEP / tau);
    endfunction

    real tau1, tau2;
    real u_last, mid, mid_last, tree, tree_last, y;
    real history [DEPTH];
    longint tick = 0;

    // The input is read half a step after the source writes it, so the
    // state always belongs to a whole picosecond.
    initial begin
        #(STEP / 2);
        tau1 = 1e3 / (2.0 * PI * pole1_ghz);
        tau2 = pole2_ghz > 0.0 ? 1e3 / (2.0 * PI * pole2_ghz) : 0.0;
        u_last = VID;
        mid = VID;
        tree = VID;
        y = VID;
        forever begin
            history[tick % DEPTH] = y;
            #(STEP);
            tick++;
            mid_last = mid;
            tree_last = tree;
            mid = pole_step(mid, u_last, VID, tau1);
            tree = pole_step(tree, mid_last, mid, tau2);
            y = pole_step(y, tree_last, tree, lag_ps);
            u_last = VID;
        end
    end

    // lagged tree output at time t (ps), from the kept steps
    function automatic real tree_at(input real t);
        real position, share;
        longint low;
        position = t / STEP;
        low = longint'($floor(position));
        if (low < 0 || low + 1 > tick || tick - low >= DEPTH)
            $fatal(1, "model: tree output at %0.3f ps is not kept", t);
        share = position - real'(low);
        return history[low % DEPTH] * (1.0 - share) + history[(low + 1) % DEPTH] * share;
    endfunction

    // ------------------------------------------------------------ comparators
    // Preamp and latch: the sign of the overdrive, settled after a time that
    // grows as the log of its inverse, counted from the clock edge as t90
    // is. An overdrive under the window is still undecided when the slave
    // closes, which keeps a random level.

    function automatic real magnitude(input real v);
        return v < 0.0 ? -v : v;
    endfunction

    function automatic real settle_ps(input real v);
        real t;
        t = t90_ps + tau_ps * $ln(overdrive / magnitude(v));
        return t < t90_ps - tau_ps * $ln(10.0) ? t90_ps - tau_ps * $ln(10.0) : t;
    endfunction

    task automatic decide(input int k, input real v, input real clock_edge);
        logic bit_value;
        real  settled;
        if (magnitude(v) < window) begin
            bit_value = $random(draw) & 1;
            settled = hold_ps;
        end else begin
            bit_value = v > 0.0;
            settled = settle_ps(v);
        end
        fork
            begin
                #(clock_edge + settled + bit_delay_ps - $realtime);
                T[k] = bit_value;
            end
        join_none
    endtask

    // The sampling instant may lie before the clock edge at the pins (the
    // input path is the slower), so the tree output is read back from the
    // kept steps once it is known.
    task automatic sample(input real clock_edge);
        real instant, wait_ps, vs;
        instant = clock_edge + aperture_ps;
        wait_ps = instant - $realtime + 2.0 * STEP;
        #(wait_ps > 0.0 ? wait_ps : 0.0);
        vs = tree_at(instant);
        for (int k = 0; k < 7; k++)
            decide(k, tree_gain * (vs - threshold[k]), clock_edge);
    endtask

    initial T = 7'b0;

    always @(negedge CKP)
        fork
            sample($realtime);
        join_none

    // ------------------------------------------------------------ lane clocks
    // The ECL divider toggles on every falling clock edge. As in the
    // converter's start state, the odd lane clock rises after the first
    // edge and the even one after the second.

    logic divider = 1'b0;

    always @(negedge CKP) begin
        divider = ~divider;
        fork
            begin
                automatic logic odd = divider;
                #(lane_delay_ps);
                CLK_ODD = odd;
                CLK_EVEN = ~odd;
            end
        join_none
    end

    initial begin
        CLK_EVEN = 1'b0;
        CLK_ODD = 1'b0;
    end

    // ------------------------------------------------------------ encoder

    encoder u_encoder (
        .T        (T),
        .CLK_EVEN (CLK_EVEN),
        .CLK_ODD  (CLK_ODD),
        .RST_N    (RST_N),
        .D_EVEN   (D_EVEN),
        .D_ODD    (D_ODD)
    );

endmodule
