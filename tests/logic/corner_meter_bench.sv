// ============================================================================
// corner_meter_bench.sv         Corner meter on reference responses
// ============================================================================

`timescale 1ns / 1ps

// +shape=lowpass1 is one real pole at +f0_hz, +shape=lowpass2 a second-order
// low-pass at +f0_hz and +q, and +shape=noise an output that does not follow
// the input. The meter runs with the model's own settings.
module corner_meter_bench;

    localparam real STEP_NS = 0.025;
    localparam real DT      = STEP_NS * 1e-9;
    localparam real TWO_PI  = 6.283185307179586;

    typedef enum {LOWPASS1, LOWPASS2, NOISE} shape_t;

    real            vin, vout;
    real            f3db_hz, peak_db, gain;
    real            f0_hz, q, w0;
    real            state, slope, next_state;
    logic [8*8-1:0] name;
    shape_t         shape;
    int             seed = 7;

    corner_meter #(.STEP_NS(STEP_NS)) meter (
        .vin  (vin),
        .vout (vout)
    );

    initial begin
        state = 0.0;
        slope = 0.0;
        vout  = 0.0;
        if (!$value$plusargs("shape=%s", name)) $fatal(1, "corner_meter_bench: no +shape");
        case (name)
            "lowpass1": shape = LOWPASS1;
            "lowpass2": shape = LOWPASS2;
            "noise":    shape = NOISE;
            default:    $fatal(1, "corner_meter_bench: unknown shape %s", name);
        endcase
        if (!$value$plusargs("f0_hz=%f", f0_hz)) f0_hz = 1e6;
        if (!$value$plusargs("q=%f", q))         q     = 0.5;
        w0 = TWO_PI * f0_hz;
    end

    // ------------------------------------------------------------------------
    // Reference, forward Euler on the meter's grid
    // ------------------------------------------------------------------------

    always #(STEP_NS) begin
        case (shape)
            LOWPASS1: state = state + DT * w0 * (vin - state);
            LOWPASS2: begin
                next_state = state + DT * w0 * slope;
                slope      = slope + DT * w0 * (vin - state - slope / q);
                state      = next_state;
            end
            NOISE:    state = $dist_normal(seed, 0, 1000) * 1e-6;
        endcase
        vout = state;
    end

    // ------------------------------------------------------------------------
    // Measurement
    // ------------------------------------------------------------------------

    initial begin
        #1;
        meter.measure(f3db_hz, peak_db, gain);
        $display("f3db_hz = %.9e", f3db_hz);
        $display("peak_db = %.9f", peak_db);
        $display("peak_hz = %.9e", meter.peak_hz);
        $display("gain = %.9f", gain);
        $finish;
    end

endmodule
