// ============================================================================
// trim_search_tester.sv         Production tester around the filter model
// ============================================================================

`timescale 1ns / 1ps

module trim_search_tester #(
    parameter real PERIOD         = 20.0,
    parameter real SKEW           = 7.0,
    parameter int  STROBE_CLOCKS  = 3,
    parameter int  SETTLE_CLOCKS  = 5
) (
    input  logic       clk,
    output logic       test_mode,
    output logic       too_high,
    output logic       too_low,
    input  logic [2:0] code,
    input  logic       done,
    input  logic       out_of_range,
    output real        vin,
    input  real        vout
);

    corner_meter meter (.vin(vin), .vout(vout));

    // ------------------------------------------------------------------------
    // Guarded window
    // ------------------------------------------------------------------------

    // Every threshold comes from vantune/tester.py through the plusargs. A
    // missing one stops the run, because a default here would be a second
    // copy of the window that can drift from the first.
    real strobe_low_hz, strobe_high_hz;

    initial begin
        test_mode = 1'b0;
        too_high  = 1'b0;
        too_low   = 1'b0;
        if (!$value$plusargs("strobe_low_hz=%f", strobe_low_hz))
            $fatal(1, "trim_search_tester: no +strobe_low_hz=HZ");
        if (!$value$plusargs("strobe_high_hz=%f", strobe_high_hz))
            $fatal(1, "trim_search_tester: no +strobe_high_hz=HZ");
        if (!(strobe_low_hz > 0.0 && strobe_low_hz < strobe_high_hz))
            $fatal(1, "trim_search_tester: window %g to %g Hz", strobe_low_hz, strobe_high_hz);
    end

    // ------------------------------------------------------------------------
    // Record of the last search
    // ------------------------------------------------------------------------

    real        corner_at    [0:7];
    real        first_hz;
    logic [2:0] measured_code;
    int         measurements = 0;
    int         checks       = 0;
    int         failures     = 0;

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    // Every tester line changes SKEW after a rising clock edge.
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #(SKEW);
    endtask

    task automatic strobe(input logic high, input logic low,
                          input int high_clocks, input int low_clocks);
        too_high = high;
        too_low  = low;
        #(high_clocks * PERIOD);
        too_high = 1'b0;
        too_low  = 1'b0;
        #(low_clocks * PERIOD);
    endtask

    // done is sampled every clock of the entry, so the one clock for which
    // an entry clears it is seen.
    task automatic enter_test_mode(output logic done_cleared);
        done_cleared = 1'b0;
        test_mode    = 1'b1;
        repeat (SETTLE_CLOCKS + 3) begin
            @(posedge clk);
            #1;
            if (done === 1'b0) done_cleared = 1'b1;
        end
        #(SKEW - 1.0);
    endtask

    task automatic leave_test_mode;
        test_mode = 1'b0;
        clocks(SETTLE_CLOCKS);
    endtask

    // ------------------------------------------------------------------------
    // Measurement and search
    // ------------------------------------------------------------------------

    task automatic measure(output real f3db_hz);
        real peak_db, gain;
        meter.measure(f3db_hz, peak_db, gain);
        measured_code            = code;
        corner_at[measured_code] = f3db_hz;
        measurements++;
    endtask

    task automatic expect_step(input logic up, input logic [2:0] previous);
        logic [2:0] want_code;
        logic       want_range;
        string      name;
        name       = up ? "too_high" : "too_low";
        want_range = up ? previous == 3'b111 : previous == 3'b000;
        want_code  = want_range ? previous : (up ? previous + 3'd1 : previous - 3'd1);
        checks++;
        if (code !== want_code || out_of_range !== want_range || done !== !want_range) begin
            failures++;
            $display("FAIL tester: %s from %b gave code %b done %b out_of_range %b, expected %b %b %b",
                     name, previous, code, done, out_of_range,
                     want_code, !want_range, want_range);
        end
    endtask

    // Measure, strobe by the window rule, and repeat until the corner lies in
    // the guarded window, out_of_range is set or max_strobes have been given.
    // On out_of_range the code is frozen, so the last corner is that of the
    // end code and is not measured again.
    task automatic search(input int max_strobes, output real f3db_hz, output int strobes);
        logic [2:0] previous;
        logic       up;
        strobes = 0;
        forever begin
            measure(f3db_hz);
            if (strobes == 0) first_hz = f3db_hz;
            if (f3db_hz >= strobe_low_hz && f3db_hz <= strobe_high_hz) break;

            up       = f3db_hz > strobe_high_hz;
            previous = code;
            strobe(up, !up, STROBE_CLOCKS, SETTLE_CLOCKS);
            strobes++;
            expect_step(up, previous);
            if (out_of_range === 1'b1 || strobes == max_strobes) break;
        end
    endtask

endmodule
