// ============================================================================
// corner_meter.sv               Corner of the filter model from its impulse
// ============================================================================

`timescale 1ns / 1ps

// The impulse response is recorded after the model has settled at its
// offsets, and its Fourier sum gives H(f). The corner is the first
// frequency where |H| falls below |H(100 kHz)|/sqrt(2), as on the
// transistors' AC sweep, and the peak is the largest |H| below it. The
// record grows by SAMPLES until it has decayed, up to MAX_SAMPLES.
module corner_meter #(
    parameter real STEP_NS     = 0.025,
    parameter int  DECIMATE    = 20,
    parameter int  SAMPLES     = 6000,
    parameter int  MAX_SAMPLES = 48000,
    parameter real SETTLE_NS   = 2000.0,
    parameter real AREA_VS     = 2e-10
) (
    output real vin,
    input  real vout
);

    localparam real TWO_PI       = 6.283185307179586;
    localparam real GOLDEN       = 0.6180339887498949;
    localparam real SAMPLE_S     = STEP_NS * DECIMATE * 1e-9;
    localparam real F_REF_HZ     = 100e3;
    localparam real F_STOP_HZ    = 20e6;
    localparam real SCAN_RATIO   = 1.1;
    localparam int  CORNER_STEPS = 24;
    localparam int  PEAK_STEPS   = 16;
    localparam real TAIL_LIMIT   = 1e-4;

    real impulse [0:MAX_SAMPLES-1];
    int  recorded;

    // frequency of the peak found by the last measure
    real peak_hz;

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

    // A response not yet decayed at the end of the record would give a wrong
    // Fourier sum, so the record is extended until its last tenth has
    // decayed to TAIL_LIMIT of its largest sample. A record that never
    // decays (NaN, noise, an oscillating model) stops the run.
    task automatic record;
        real baseline, largest, tail, size;
        align_to_half_step();
        vin = 0.0;
        #(SETTLE_NS);
        baseline = vout;
        vin = AREA_VS / (STEP_NS * 1e-9);
        #(STEP_NS);
        vin = 0.0;
        recorded = 0;
        do begin
            repeat (SAMPLES) begin
                #(STEP_NS * DECIMATE);
                impulse[recorded] = (vout - baseline) / AREA_VS;
                recorded++;
            end

            largest = 0.0;
            tail    = 0.0;
            for (int n = 0; n < recorded; n++) begin
                size = impulse[n] < 0.0 ? -impulse[n] : impulse[n];
                if (size > largest) largest = size;
                if (n >= recorded - recorded / 10 && size > tail) tail = size;
            end
        end while (!(tail <= TAIL_LIMIT * largest) && recorded + SAMPLES <= MAX_SAMPLES);

        if (!(tail <= TAIL_LIMIT * largest))
            $fatal(1, "corner_meter: impulse response not decayed after %0g us (tail %g of its peak)",
                   recorded * SAMPLE_S * 1e6, tail / largest);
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
        for (int n = 0; n < recorded; n++) begin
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
        real reference, threshold, level, lower, upper, middle;
        real peak, below, above, left, right, left_level, right_level;
        record();
        reference = magnitude_at(F_REF_HZ);
        if (!(reference > 0.0))
            $fatal(1, "corner_meter: no passband gain (%g), the model diverged or is unloaded", reference);
        gain      = reference;
        threshold = reference / $sqrt(2.0);

        // scan to the first point below -3 dB
        peak    = reference;
        peak_hz = F_REF_HZ;
        lower   = F_REF_HZ;
        upper   = F_REF_HZ;
        level   = reference;
        while (level >= threshold && upper < F_STOP_HZ) begin
            lower = upper;
            upper = upper * SCAN_RATIO;
            level = magnitude_at(upper);
            if (level > peak) begin
                peak    = level;
                peak_hz = upper;
            end
        end
        if (level >= threshold)
            $fatal(1, "corner_meter: |H| stays above -3 dB up to %0g Hz", F_STOP_HZ);

        // corner, bisection in log frequency
        below = lower;
        above = upper;
        repeat (CORNER_STEPS) begin
            middle = $sqrt(below * above);
            if (magnitude_at(middle) >= threshold) below = middle;
            else                                   above = middle;
        end
        f3db_hz = $sqrt(below * above);

        // peak, golden-section search in log frequency around the best scan point
        below       = peak_hz == F_REF_HZ ? F_REF_HZ : peak_hz / SCAN_RATIO;
        above       = peak_hz * SCAN_RATIO;
        left        = below * (above / below) ** (1.0 - GOLDEN);
        right       = below * (above / below) ** GOLDEN;
        left_level  = magnitude_at(left);
        right_level = magnitude_at(right);
        repeat (PEAK_STEPS) begin
            if (left_level >= right_level) begin
                above       = right;
                right       = left;
                right_level = left_level;
                left        = below * (above / below) ** (1.0 - GOLDEN);
                left_level  = magnitude_at(left);
            end else begin
                below       = left;
                left        = right;
                left_level  = right_level;
                right       = below * (above / below) ** GOLDEN;
                right_level = magnitude_at(right);
            end
        end
        if (left_level > peak) begin
            peak    = left_level;
            peak_hz = left;
        end
        if (right_level > peak) begin
            peak    = right_level;
            peak_hz = right;
        end
        peak_db = 20.0 * $log10(peak / reference);
    endtask

endmodule
