// ============================================================================
// corner_meter.sv               Corner of the filter model from its impulse
// ============================================================================

`timescale 1ns / 1ps

// The impulse response is recorded after the model has settled at its
// offsets, and its Fourier sum gives H(f). The corner is the first
// frequency where |H| falls below |H(100 kHz)|/sqrt(2), as on the
// transistors' AC sweep.
module corner_meter #(
    parameter real STEP_NS    = 0.025,
    parameter int  DECIMATE   = 20,
    parameter int  SAMPLES    = 6000,
    parameter real SETTLE_NS  = 2000.0,
    parameter real AREA_VS    = 2e-10
) (
    output real vin,
    input  real vout
);

    localparam real TWO_PI     = 6.283185307179586;
    localparam real SAMPLE_S   = STEP_NS * DECIMATE * 1e-9;
    localparam real F_REF_HZ   = 100e3;
    localparam real F_SCAN_HZ  = 500e3;
    localparam real F_STOP_HZ  = 20e6;
    localparam real SCAN_RATIO = 1.1;

    real impulse [0:SAMPLES-1];

    initial vin = 0.0;

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------

    // Input edges fall halfway between model steps, so every edge is seen by
    // exactly one step whatever the order of events.
    task automatic align_to_half_step;
        longint step_ps, now_ps, wait_ps;
        step_ps = longint'(STEP_NS * 1000.0 + 0.5);
        now_ps  = longint'($realtime * 1000.0 + 0.5);
        wait_ps = (step_ps + step_ps / 2 - now_ps % step_ps) % step_ps;
        if (wait_ps == 0) wait_ps = step_ps;
        #(wait_ps / 1000.0);
    endtask

    task automatic record;
        real baseline;
        align_to_half_step();
        vin = 0.0;
        #(SETTLE_NS);
        baseline = vout;
        vin = AREA_VS / (STEP_NS * 1e-9);
        #(STEP_NS);
        vin = 0.0;
        for (int n = 0; n < SAMPLES; n++) begin
            #(STEP_NS * DECIMATE);
            impulse[n] = (vout - baseline) / AREA_VS;
        end
    endtask

    // ------------------------------------------------------------------------
    // Fourier sum
    // ------------------------------------------------------------------------

    // The phasor is advanced by rotation, which keeps trigonometry out of
    // the loop.
    function automatic real magnitude_at(input real frequency_hz);
        real step_re, step_im, phase_re, phase_im, sum_re, sum_im, next_re;
        step_re  = $cos(TWO_PI * frequency_hz * SAMPLE_S);
        step_im  = -$sin(TWO_PI * frequency_hz * SAMPLE_S);
        phase_re = 1.0;
        phase_im = 0.0;
        sum_re   = 0.0;
        sum_im   = 0.0;
        for (int n = 0; n < SAMPLES; n++) begin
            sum_re   = sum_re + impulse[n] * phase_re;
            sum_im   = sum_im + impulse[n] * phase_im;
            next_re  = phase_re * step_re - phase_im * step_im;
            phase_im = phase_re * step_im + phase_im * step_re;
            phase_re = next_re;
        end
        return SAMPLE_S * $sqrt(sum_re * sum_re + sum_im * sum_im);
    endfunction

    // ------------------------------------------------------------------------
    // Corner and peaking
    // ------------------------------------------------------------------------

    task automatic measure(output real f3db_hz, output real peak_db, output real gain);
        real reference, level, peak, lower, upper, middle;
        record();
        reference = magnitude_at(F_REF_HZ);
        if (!(reference > 0.0))
            $fatal(1, "corner_meter: no passband gain (%g), the model diverged or is unloaded", reference);
        gain      = reference;
        peak      = reference;
        lower     = F_REF_HZ;
        upper     = F_SCAN_HZ / SCAN_RATIO;
        level     = reference;
        while (level >= reference / $sqrt(2.0) && upper < F_STOP_HZ) begin
            lower = upper;
            upper = upper * SCAN_RATIO;
            level = magnitude_at(upper);
            if (level > peak) peak = level;
        end

        if (level >= reference / $sqrt(2.0))
            $fatal(1, "corner_meter: |H| stays above -3 dB up to %0g Hz", F_STOP_HZ);

        repeat (24) begin
            middle = $sqrt(lower * upper);
            if (magnitude_at(middle) >= reference / $sqrt(2.0)) lower = middle;
            else                                                upper = middle;
        end
        f3db_hz = $sqrt(lower * upper);
        peak_db = 20.0 * $log10(peak / reference);
    endtask

endmodule
