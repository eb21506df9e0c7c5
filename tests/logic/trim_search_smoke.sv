// ============================================================================
// trim_search_smoke.sv          Smoke testbench for the trim search
// ============================================================================

`timescale 1ns / 1ps

module trim_search_smoke #(
    parameter int WIDTH = 3
);

    localparam real PERIOD = 20.0;
    localparam real SKEW   = 7.0;

    localparam logic [WIDTH-1:0] MIDDLE = 1 << (WIDTH - 1);
    localparam logic [WIDTH-1:0] TOP    = '1;
    localparam logic [WIDTH-1:0] BOTTOM = '0;

    logic             clk          = 1'b0;
    logic             rst_n        = 1'b0;
    logic             test_mode    = 1'b0;
    logic             too_high     = 1'b0;
    logic             too_low      = 1'b0;
    logic [WIDTH-1:0] code_in      = '0;
    logic             code_load    = 1'b0;
    logic [WIDTH-1:0] code;
    logic             done;
    logic             out_of_range;

    int passed = 0;
    int failed = 0;

    trim_search #(
        .WIDTH (WIDTH)
    ) dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .test_mode    (test_mode),
        .too_high     (too_high),
        .too_low      (too_low),
        .code_in      (code_in),
        .code_load    (code_load),
        .code         (code),
        .done         (done),
        .out_of_range (out_of_range)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    // Every asynchronous input changes SKEW after a rising clock edge.
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #(SKEW);
    endtask

    task automatic check(input string name, input logic [WIDTH-1:0] want_code,
                         input logic want_done, input logic want_range);
        if (code === want_code && done === want_done && out_of_range === want_range) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: code %b done %b out_of_range %b, expected %b %b %b",
                     name, code, done, out_of_range, want_code, want_done, want_range);
        end
    endtask

    task automatic check_flags(input string name, input logic want_done,
                               input logic want_range);
        if (done === want_done && out_of_range === want_range) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: done %b out_of_range %b, expected %b %b",
                     name, done, out_of_range, want_done, want_range);
        end
    endtask

    task automatic pulse(input logic high, input logic low);
        too_high = high;
        too_low  = low;
        clocks(3);
        too_high = 1'b0;
        too_low  = 1'b0;
        clocks(5);
    endtask

    // Watches done for the one clock that a test-mode entry holds it low.
    task automatic enter_test_mode(output logic done_cleared);
        done_cleared = 1'b0;
        test_mode    = 1'b1;
        repeat (8) begin
            @(posedge clk);
            #1;
            if (done === 1'b0) done_cleared = 1'b1;
        end
        #(SKEW - 1.0);
    endtask

    task automatic leave_test_mode();
        test_mode = 1'b0;
        clocks(5);
    endtask

    // Minimum firmware timing: code_load high for 2 clocks and code_in
    // changed exactly 4 clocks after the rise of code_load.
    task automatic load_code(input logic [WIDTH-1:0] value, input real offset);
        @(posedge clk);
        #(offset);
        code_in   = value;
        code_load = 1'b1;
        #(2 * PERIOD);
        code_load = 1'b0;
        #(2 * PERIOD);
        code_in   = '0;
        clocks(5);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    logic cleared;

    initial begin
        // reset
        clocks(3);
        check("reset asserted", MIDDLE, 1'b0, 1'b0);
        rst_n = 1'b1;
        clocks(5);
        check("reset released", MIDDLE, 1'b0, 1'b0);

        // test-mode entry
        enter_test_mode(cleared);
        check("test-mode entry", MIDDLE, 1'b1, 1'b0);

        // pulsed strobes
        pulse(1'b1, 1'b0);
        check("too_high pulse steps up", MIDDLE + 1'b1, 1'b1, 1'b0);
        pulse(1'b0, 1'b1);
        check("too_low pulse steps down", MIDDLE, 1'b1, 1'b0);

        // held strobes, done cleared while high
        too_high = 1'b1;
        clocks(4);
        check("too_high held, first count", MIDDLE + 1'b1, 1'b0, 1'b0);
        clocks(600);
        check("too_high held 600 clocks", MIDDLE + 1'b1, 1'b0, 1'b0);
        too_high = 1'b0;
        clocks(5);
        check("too_high released", MIDDLE + 1'b1, 1'b1, 1'b0);

        too_low = 1'b1;
        clocks(300);
        check("too_low held 300 clocks", MIDDLE, 1'b0, 1'b0);
        too_low = 1'b0;
        clocks(5);
        check("too_low released", MIDDLE, 1'b1, 1'b0);

        // both strobes
        pulse(1'b1, 1'b1);
        check("both strobes together", MIDDLE, 1'b1, 1'b0);

        too_low = 1'b1;
        clocks(4);
        check("too_low alone", MIDDLE - 1'b1, 1'b0, 1'b0);
        too_high = 1'b1;
        clocks(4);
        check("too_high rising over too_low", MIDDLE - 1'b1, 1'b0, 1'b0);
        too_low = 1'b0;
        clocks(4);
        too_high = 1'b0;
        clocks(5);
        check("both released", MIDDLE - 1'b1, 1'b1, 1'b0);

        too_high = 1'b1;
        clocks(4);
        too_low = 1'b1;
        clocks(4);
        check("too_low rising over too_high", MIDDLE, 1'b0, 1'b0);
        too_high = 1'b0;
        too_low  = 1'b0;
        clocks(5);
        check("both released again", MIDDLE, 1'b1, 1'b0);

        // upper end
        repeat (TOP - MIDDLE - 1) pulse(1'b1, 1'b0);
        too_high = 1'b1;
        clocks(600);
        check($sformatf("held into %b, no range flag", TOP), TOP, 1'b0, 1'b0);
        too_high = 1'b0;
        clocks(5);
        check($sformatf("at %b", TOP), TOP, 1'b1, 1'b0);
        pulse(1'b1, 1'b0);
        check($sformatf("out_of_range at %b", TOP), TOP, 1'b0, 1'b1);
        pulse(1'b0, 1'b1);
        check("out_of_range sticky, code frozen after too_low", TOP, 1'b0, 1'b1);
        clocks(300);
        check_flags("out_of_range sticky while idle", 1'b0, 1'b1);

        // re-entry clears the flag
        leave_test_mode();
        check_flags("flags hold after exit", 1'b0, 1'b1);
        enter_test_mode(cleared);
        check("re-entry", MIDDLE, 1'b1, 1'b0);

        // lower end
        repeat (MIDDLE) pulse(1'b0, 1'b1);
        check($sformatf("at %b", BOTTOM), BOTTOM, 1'b1, 1'b0);
        pulse(1'b0, 1'b1);
        check($sformatf("out_of_range at %b", BOTTOM), BOTTOM, 1'b0, 1'b1);
        pulse(1'b1, 1'b0);
        check("out_of_range sticky, code frozen after too_high", BOTTOM, 1'b0, 1'b1);

        // strobes outside test mode
        leave_test_mode();
        enter_test_mode(cleared);
        pulse(1'b1, 1'b0);
        check("before exit", MIDDLE + 1'b1, 1'b1, 1'b0);
        leave_test_mode();
        check("exit holds code and flags", MIDDLE + 1'b1, 1'b1, 1'b0);
        pulse(1'b1, 1'b0);
        pulse(1'b0, 1'b1);
        pulse(1'b1, 1'b1);
        too_high = 1'b1;
        clocks(300);
        too_high = 1'b0;
        clocks(5);
        check("strobes ignored outside test mode", MIDDLE + 1'b1, 1'b1, 1'b0);

        // code load ignored in test mode
        enter_test_mode(cleared);
        if (cleared) passed++;
        else begin
            failed++;
            $display("FAIL test-mode entry did not clear done");
        end
        load_code(MIDDLE - 2'd2, 7.0);
        check("code_load ignored in test mode", MIDDLE, 1'b1, 1'b0);
        leave_test_mode();

        // code load at minimum timing, three phases against the clock
        load_code(MIDDLE - 1'b1, 1.0);
        check("code_load 1 ns after edge", MIDDLE - 1'b1, 1'b1, 1'b0);
        load_code(TOP - 1'b1, 7.0);
        check("code_load 7 ns after edge", TOP - 1'b1, 1'b1, 1'b0);
        load_code(BOTTOM + 1'b1, 19.0);
        check("code_load 19 ns after edge", BOTTOM + 1'b1, 1'b1, 1'b0);

        // reset after load
        rst_n = 1'b0;
        clocks(3);
        check("reset after load", MIDDLE, 1'b0, 1'b0);
        rst_n = 1'b1;
        clocks(5);
        check("released after load", MIDDLE, 1'b0, 1'b0);

        // strobe high when reset is released, in and out of test mode
        test_mode = 1'b1;
        too_high  = 1'b1;
        rst_n     = 1'b0;
        clocks(3);
        rst_n = 1'b1;
        clocks(8);
        check("too_high high at reset release, no step", MIDDLE, 1'b0, 1'b0);
        too_high = 1'b0;
        clocks(5);
        check("too_high released after reset", MIDDLE, 1'b1, 1'b0);
        pulse(1'b1, 1'b0);
        check("next too_high counts", MIDDLE + 1'b1, 1'b1, 1'b0);

        leave_test_mode();
        too_low = 1'b1;
        rst_n   = 1'b0;
        clocks(3);
        rst_n = 1'b1;
        clocks(5);
        enter_test_mode(cleared);
        check("too_low held from reset into test mode, no step", MIDDLE, 1'b0, 1'b0);
        too_low = 1'b0;
        clocks(5);
        check("too_low released in test mode", MIDDLE, 1'b1, 1'b0);

        // strobe rising with test-mode entry
        pulse(1'b1, 1'b0);
        leave_test_mode();
        test_mode = 1'b1;
        too_high  = 1'b1;
        clocks(8);
        check("too_high rising with entry, no step", MIDDLE, 1'b0, 1'b0);
        too_high = 1'b0;
        clocks(5);
        check("too_high rising with entry, released", MIDDLE, 1'b1, 1'b0);

        // test mode dropped with a strobe high
        too_low = 1'b1;
        clocks(4);
        check("too_low counted before exit", MIDDLE - 1'b1, 1'b0, 1'b0);
        test_mode = 1'b0;
        clocks(5);
        check("exit with too_low high holds", MIDDLE - 1'b1, 1'b0, 1'b0);
        too_low = 1'b0;
        clocks(5);
        check("too_low released outside test mode, flags hold", MIDDLE - 1'b1, 1'b0, 1'b0);
        enter_test_mode(cleared);
        check("entry after exit with a strobe high", MIDDLE, 1'b1, 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "smoke bench failed");
        $finish;
    end

endmodule
