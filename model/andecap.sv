// ----------------------------------------------------------------------------
// andecap.sv  Real-number model of Andecap on its supply network
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

// ----------------------------------------------------------------------------
// Decision state
// ----------------------------------------------------------------------------

// DUMP sets once a droop past V_SW has lasted its set delay, and clears
// once a droop back under V_SW less the hysteresis has lasted its release
// delay.
module andecap_state (
    input  logic clk,
    input  logic rst_n,
    input  logic set_due,
    input  logic release_due,
    output logic dump
);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            dump <= 1'b0;
        else if (!dump && set_due)
            dump <= 1'b1;
        else if (dump && release_due)
            dump <= 1'b0;
endmodule

// ----------------------------------------------------------------------------
// Array switches
// ----------------------------------------------------------------------------

// S3 links the halves while link is high. After the link opens, each half
// is refilled alone and its own switch (S1 or S2) closes once it is full.
// A new link during the refill opens both again.
module andecap_switches (
    input  logic clk,
    input  logic rst_n,
    input  logic link,
    input  logic full_1,
    input  logic full_2,
    output logic series,
    output logic closed_1,
    output logic closed_2
);
    typedef enum logic [1:0] {PARALLEL, DUMPING, REFILLING} state_t;
    state_t state;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state    <= PARALLEL;
            closed_1 <= 1'b1;
            closed_2 <= 1'b1;
        end else begin
            case (state)
                PARALLEL:
                    if (link) begin
                        state    <= DUMPING;
                        closed_1 <= 1'b0;
                        closed_2 <= 1'b0;
                    end
                DUMPING:
                    if (!link)
                        state <= REFILLING;
                REFILLING:
                    if (link) begin
                        state    <= DUMPING;
                        closed_1 <= 1'b0;
                        closed_2 <= 1'b0;
                    end else begin
                        if (full_1)
                            closed_1 <= 1'b1;
                        if (full_2)
                            closed_2 <= 1'b1;
                        if (closed_1 && closed_2)
                            state <= PARALLEL;
                    end
                default:
                    state <= PARALLEL;
            endcase
        end

    assign series = (state == DUMPING);
endmodule

// ----------------------------------------------------------------------------
// Macro on the package network
// ----------------------------------------------------------------------------

module andecap_ring;

    // Fixed time step of every real update, 1 ps
    localparam real dt = 1.0e-12;

    // Supply network and load
    real v_reg, r_package, l_package, c_other, i_step, t_step, t_edge;

    // Detector: V_SW at the code, hysteresis, filter time constant, and the
    // delays from a threshold crossing to DUMP at phases of the clock
    // period, which hold the decision grid and the latency together
    real v_sw, v_hyst, tau_filter, period;
    int  delays;
    real delay_phase [0:15];
    real delay_set [0:15];
    real release_phase [0:15];
    real delay_release [0:15];

    // Array: MIM half, S3 current and knee, DUMP to S3 at half current,
    // refill currents of the B1 sink and the T2 source
    real c_half, i_link, v_knee, actuation_set, actuation_clear;
    real i_refill_1, i_refill_2;

    // Run
    real t_stop, t_print;
    int  passive;
    string out_path;
    int  out;

    // State
    real vdd, i_package, v_filtered, droop;
    real v_half_1, v_half_2, headroom;
    real i_load, i_series, i_rail, c_rail;
    real t, set_at, release_at;
    longint printed_ps, print_ps;
    logic clk, rst_n, above_set, above_release, set_due, release_due;
    logic dump, link, series, closed_1, closed_2, full_1, full_2;

    andecap_state    u_state    (.clk, .rst_n, .set_due, .release_due, .dump);
    andecap_switches u_switches (.clk, .rst_n, .link, .full_1, .full_2, .series, .closed_1, .closed_2);

    // Parameters, in volts, amperes, ohms, henries, farads and seconds
    function automatic real arg(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "andecap_ring: +%s= not given", name);
        return value;
    endfunction

    // Delay at a phase of the clock period, interpolated around the period
    function automatic real delay_at(input logic releasing, input real phase);
        int  below, above;
        real from, to, span, low, high;
        below = delays - 1;
        for (int k = 0; k < delays; k++)
            if ((releasing ? release_phase[k] : delay_phase[k]) <= phase)
                below = k;
        above = (below + 1) % delays;
        from  = releasing ? release_phase[below] : delay_phase[below];
        to    = releasing ? release_phase[above] : delay_phase[above];
        if (to <= from)
            to = to + period;
        if (phase < from)
            phase = phase + period;
        span = to - from;
        low  = releasing ? delay_release[below] : delay_set[below];
        high = releasing ? delay_release[above] : delay_set[above];
        if (span <= 0.0)
            return low;
        return low + (high - low) * (phase - from) / span;
    endfunction

    // One step of a half off the rail
    task automatic float_half(inout real v_half, input logic closed, input logic full,
                              input real i_refill);
        if (!closed) begin
            v_half = v_half - i_series * dt / c_half;
            if (!series && !full) begin
                v_half = v_half + i_refill * dt / c_half;
                i_rail = i_rail + i_refill;
            end
        end
    endtask

    function automatic int count_arg(input string name);
        real value;
        value = arg(name);
        if (value != $floor(value))
            $fatal(1, "andecap_ring: +%s=%g is not a whole number", name, value);
        return $rtoi(value);
    endfunction

    initial begin
        v_reg           = arg("v_reg");
        r_package       = arg("r_package");
        l_package       = arg("l_package");
        c_other         = arg("c_other");
        i_step          = arg("i_step");
        t_step          = arg("t_step");
        t_edge          = arg("t_edge");
        c_half          = arg("c_half");
        t_stop          = arg("t_stop");
        t_print         = arg("t_print");
        passive         = count_arg("passive");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "andecap_ring: +out= not given");

        if (!passive) begin
            v_sw            = arg("v_sw");
            v_hyst          = arg("v_hyst");
            tau_filter      = arg("tau_filter");
            period          = arg("period");
            delays          = count_arg("delays");
            if (delays < 1 || delays > 16)
                $fatal(1, "andecap_ring: %0d delay phases, 1 to 16 allowed", delays);
            for (int k = 0; k < delays; k++) begin
                delay_phase[k]   = arg($sformatf("delay_phase_%0d", k));
                delay_set[k]     = arg($sformatf("delay_set_%0d", k));
                release_phase[k] = arg($sformatf("release_phase_%0d", k));
                delay_release[k] = arg($sformatf("delay_release_%0d", k));
            end
            i_link          = arg("i_link");
            v_knee          = arg("v_knee");
            actuation_set   = arg("actuation_set");
            actuation_clear = arg("actuation_clear");
            i_refill_1      = arg("i_refill_1");
            i_refill_2      = arg("i_refill_2");
        end

        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "andecap_ring: cannot write %s", out_path);
        $fwrite(out, "time vdd dump link\n");

        // At rest: no load, the filter and both halves at the rail
        vdd        = v_reg;
        i_package  = 0.0;
        v_filtered = v_reg;
        v_half_1   = v_reg;
        v_half_2   = v_reg;
        t          = 0.0;
        print_ps   = longint'($rtoi(t_print * 1e12 + 0.5));
        printed_ps = -print_ps;
        set_at     = -1.0;
        release_at = -1.0;
        clk        = 1'b0;
        set_due    = 1'b0;
        release_due = 1'b0;
        link       = 1'b0;
        rst_n      = 1'b0;
        #1 rst_n   = 1'b1;
    end

    // DUMP to S3 at half current, as a transport delay in ps
    always @(dump)
        link <= #((dump ? actuation_set : actuation_clear) * 1e12) dump;

    // ------------------------------------------------------------------------
    // One time step
    // ------------------------------------------------------------------------

    always #1 begin
        if (rst_n) begin
            t = $realtime * dt;

            // Load step
            if (t < t_step)
                i_load = 0.0;
            else if (t < t_step + t_edge)
                i_load = i_step * (t - t_step) / t_edge;
            else
                i_load = i_step;

            if (passive) begin
                c_rail   = c_other + 2.0 * c_half;
                i_series = 0.0;
                i_rail   = 0.0;
            end else begin
                // Series link, metered down to its knee of headroom
                headroom = v_half_1 + v_half_2 - vdd;
                if (!series || headroom <= 0.0)
                    i_series = 0.0;
                else if (headroom < v_knee)
                    i_series = i_link * headroom / v_knee;
                else
                    i_series = i_link;

                // Floating halves: the link empties both, the refill fills
                // each from the rail
                i_rail = 0.0;
                float_half(v_half_1, closed_1, full_1, i_refill_1);
                float_half(v_half_2, closed_2, full_2, i_refill_2);
                full_1 = v_half_1 >= vdd;
                full_2 = v_half_2 >= vdd;
                // A half closes only once full, so it joins the rail without
                // a charge share.
                c_rail = c_other + c_half * (int'(closed_1) + int'(closed_2));
            end

            // Package and rail, semi-implicit so that the ring keeps its Q
            i_package = i_package + (v_reg - r_package * i_package - vdd) * dt / l_package;
            vdd       = vdd + (i_package - i_load + i_series - i_rail) * dt / c_rail;
            if (passive || closed_1)
                v_half_1 = vdd;
            if (passive || closed_2)
                v_half_2 = vdd;

            // Filtered rail and droop below it
            if (!passive) begin
                v_filtered    = v_filtered + (vdd - v_filtered) * dt / tau_filter;
                droop         = v_filtered - vdd;
                above_set     = droop >= v_sw;
                above_release = droop >= v_sw - v_hyst;

                // A droop that ends before its delay has run sets nothing.
                if (dump || !above_set)
                    set_at = -1.0;
                else if (set_at < 0.0)
                    set_at = t + delay_at(1'b0, t - period * $floor(t / period));
                if (!dump || above_release)
                    release_at = -1.0;
                else if (release_at < 0.0)
                    release_at = t + delay_at(1'b1, t - period * $floor(t / period));
                set_due     = set_at >= 0.0 && t >= set_at;
                release_due = release_at >= 0.0 && t >= release_at;
            end

            if ($time - printed_ps >= print_ps || t >= t_stop) begin
                $fwrite(out, "%.6e %.9f %0d %.6e\n", t, vdd, dump, i_series);
                printed_ps = $time;
            end
            if (t >= t_stop) begin
                $fclose(out);
                $finish;
            end
        end
        clk = ~clk;
    end
endmodule
