// ============================================================================
// trim_search_directed.sv       Directed checks of the trim search
// ============================================================================

`timescale 1ns / 1ps

module trim_search_directed #(
    parameter int WIDTH = 3
);

    localparam real PERIOD = 20.0;
    localparam real SKEW   = 7.0;
    localparam int  SETTLE = 5;

    localparam logic [WIDTH-1:0] MIDDLE = 1 << (WIDTH - 1);
    localparam logic [WIDTH-1:0] TOP    = '1;
    localparam logic [WIDTH-1:0] BOTTOM = '0;

    logic             clk       = 1'b0;
    logic             rst_n     = 1'b0;
    logic             test_mode = 1'b0;
    logic             too_high  = 1'b0;
    logic             too_low   = 1'b0;
    logic [WIDTH-1:0] code_in   = '0;
    logic             code_load = 1'b0;
    logic [WIDTH-1:0] code;
    logic             done, out_of_range;

    always #(PERIOD / 2) clk = ~clk;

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

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input string name, input bit ok, input string detail = "");
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: code %b done %b out_of_range %b %s",
                     name, code, done, out_of_range, detail);
        end
    endtask

    task automatic check_pins(input string name, input logic [WIDTH-1:0] want_code,
                              input logic want_done, input logic want_range);
        check(name, code === want_code && done === want_done && out_of_range === want_range,
              $sformatf("expected %b %b %b", want_code, want_done, want_range));
    endtask

    // ------------------------------------------------------------------------
    // Tester and firmware steps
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
    task automatic raise_test_mode(output logic done_cleared);
        done_cleared = 1'b0;
        test_mode    = 1'b1;
        repeat (SETTLE + 3) begin
            @(posedge clk);
            #1;
            if (done === 1'b0) done_cleared = 1'b1;
        end
        #(SKEW - 1.0);
    endtask

    task automatic enter_test_mode(input string name);
        logic cleared;
        raise_test_mode(cleared);
        check({name, ", entry clears done"}, cleared === 1'b1);
        check_pins({name, ", entry"}, MIDDLE, 1'b1, 1'b0);
    endtask

    task automatic leave_test_mode;
        test_mode = 1'b0;
        clocks(SETTLE);
    endtask

    task automatic reenter_test_mode(input string name);
        leave_test_mode();
        enter_test_mode(name);
    endtask

    // Firmware at its minimum timing: code_load high for two clocks and
    // code_in replaced exactly four clocks after the rise of code_load.
    task automatic load_code(input logic [WIDTH-1:0] value, input real offset);
        @(posedge clk);
        #(offset);
        code_in   = value;
        code_load = 1'b1;
        #(2 * PERIOD);
        code_load = 1'b0;
        #(2 * PERIOD);
        code_in   = ~value;
        clocks(5);
    endtask

    task automatic hold_strobe(input bit up, input logic level);
        if (up) too_high = level;
        else    too_low  = level;
    endtask

    function automatic logic [WIDTH-1:0] stepped(input bit up);
        return up ? MIDDLE + 1'b1 : MIDDLE - 1'b1;
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    real        phases [0:2] = '{1.0, 7.0, 19.0};
    string      names  [0:1] = '{"too_low", "too_high"};
    logic [WIDTH-1:0] previous;
    logic       cleared;

    initial begin
        // power-on reset
        clocks(3);
        check_pins("power-on reset", MIDDLE, 1'b0, 1'b0);
        rst_n = 1'b1;
        clocks(5);

        // code_load at minimum timing, three phases against the clock
        load_code(MIDDLE - 1'b1, 1.0);
        check_pins("code_load 1 ns after edge", MIDDLE - 1'b1, 1'b0, 1'b0);
        load_code(TOP - 1'b1, 7.0);
        check_pins("code_load 7 ns after edge", TOP - 1'b1, 1'b0, 1'b0);
        load_code(BOTTOM + 1'b1, 19.0);
        check_pins("code_load 19 ns after edge", BOTTOM + 1'b1, 1'b0, 1'b0);

        // code_load ignored in test mode
        enter_test_mode("before code_load in test mode");
        load_code(MIDDLE - 2'd2, 7.0);
        check_pins("code_load ignored in test mode", MIDDLE, 1'b1, 1'b0);

        // held strobe counts once, done low while held
        too_high = 1'b1;
        clocks(4);
        check_pins("too_high held, first count", MIDDLE + 1'b1, 1'b0, 1'b0);
        clocks(40);
        check_pins("too_high held 44 clocks", MIDDLE + 1'b1, 1'b0, 1'b0);
        too_high = 1'b0;
        clocks(5);
        check_pins("too_high released", MIDDLE + 1'b1, 1'b1, 1'b0);
        too_low = 1'b1;
        clocks(44);
        check_pins("too_low held 44 clocks", MIDDLE, 1'b0, 1'b0);
        too_low = 1'b0;
        clocks(5);
        check_pins("too_low released", MIDDLE, 1'b1, 1'b0);

        // both strobes, together and one rising over the other
        strobe(1'b1, 1'b1, 3, 5);
        check_pins("both strobes together", MIDDLE, 1'b1, 1'b0);
        too_low = 1'b1;
        clocks(4);
        too_high = 1'b1;
        clocks(4);
        check_pins("too_high rising over too_low", MIDDLE - 1'b1, 1'b0, 1'b0);
        too_low = 1'b0;
        clocks(4);
        too_high = 1'b0;
        clocks(5);
        check_pins("both released", MIDDLE - 1'b1, 1'b1, 1'b0);
        too_high = 1'b1;
        clocks(4);
        too_low = 1'b1;
        clocks(4);
        check_pins("too_low rising over too_high", MIDDLE, 1'b0, 1'b0);
        too_high = 1'b0;
        too_low  = 1'b0;
        clocks(5);
        check_pins("both released again", MIDDLE, 1'b1, 1'b0);

        // two clocks high and two low, back to back, at three phases
        for (int p = 0; p < 3; p++) begin
            @(posedge clk);
            #(phases[p]);
            previous = code;
            repeat (3) strobe(1'b0, 1'b1, 2, 2);
            clocks(3);
            check_pins($sformatf("three minimum too_low strobes, %0.0f ns", phases[p]),
                       previous - 2'd3, 1'b1, 1'b0);
            @(posedge clk);
            #(phases[p]);
            repeat (3) strobe(1'b1, 1'b0, 2, 2);
            clocks(3);
            check_pins($sformatf("three minimum too_high strobes, %0.0f ns", phases[p]),
                       previous, 1'b1, 1'b0);
        end

        // strobes ignored outside test mode
        strobe(1'b1, 1'b0, 3, 5);
        leave_test_mode();
        check_pins("exit holds code and flags", MIDDLE + 1'b1, 1'b1, 1'b0);
        strobe(1'b1, 1'b0, 3, 5);
        strobe(1'b0, 1'b1, 3, 5);
        strobe(1'b1, 1'b1, 3, 5);
        strobe(1'b1, 1'b0, 2, 2);
        strobe(1'b0, 1'b1, 40, 5);
        check_pins("strobes ignored outside test mode", MIDDLE + 1'b1, 1'b1, 1'b0);

        // out of range at the top code
        enter_test_mode("upper end");
        repeat (TOP - MIDDLE) strobe(1'b1, 1'b0, 3, 5);
        check_pins($sformatf("at %b", TOP), TOP, 1'b1, 1'b0);
        strobe(1'b1, 1'b0, 3, 5);
        check_pins($sformatf("out_of_range at %b", TOP), TOP, 1'b0, 1'b1);
        strobe(1'b0, 1'b1, 3, 5);
        check_pins($sformatf("code frozen after out_of_range at %b", TOP), TOP, 1'b0, 1'b1);
        leave_test_mode();
        check_pins("exit holds out_of_range", TOP, 1'b0, 1'b1);
        enter_test_mode("re-entry after out_of_range");

        // out of range at the bottom code
        repeat (MIDDLE) strobe(1'b0, 1'b1, 3, 5);
        check_pins($sformatf("at %b", BOTTOM), BOTTOM, 1'b1, 1'b0);
        strobe(1'b0, 1'b1, 3, 5);
        check_pins($sformatf("out_of_range at %b", BOTTOM), BOTTOM, 1'b0, 1'b1);
        strobe(1'b1, 1'b0, 3, 5);
        check_pins($sformatf("code frozen after out_of_range at %b", BOTTOM), BOTTOM, 1'b0, 1'b1);

        // reset with a strobe high and test mode held, strobe low at release
        reenter_test_mode("mid-search reset");
        strobe(1'b0, 1'b1, 3, 5);
        too_low = 1'b1;
        clocks(1);
        rst_n = 1'b0;
        clocks(3);
        check_pins("reset asserted mid-search", MIDDLE, 1'b0, 1'b0);
        too_low = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        clocks(8);
        check_pins("reset released in test mode", MIDDLE, 1'b1, 1'b0);

        // strobe already high when reset is released, test mode held
        for (int p = 0; p < 3; p++)
            for (int up = 0; up < 2; up++) begin
                hold_strobe(up, 1'b1);
                rst_n = 1'b0;
                clocks(3);
                @(posedge clk);
                #(phases[p]);
                rst_n = 1'b1;
                clocks(8);
                check_pins($sformatf("%s high at reset release, %0.0f ns, no step",
                                     names[up], phases[p]), MIDDLE, 1'b0, 1'b0);
                hold_strobe(up, 1'b0);
                clocks(5);
                check_pins($sformatf("%s released after reset, %0.0f ns",
                                     names[up], phases[p]), MIDDLE, 1'b1, 1'b0);
                strobe(up, !up, 3, 5);
                check_pins($sformatf("next %s after reset counts, %0.0f ns",
                                     names[up], phases[p]), stepped(up), 1'b1, 1'b0);
            end

        // strobe already high when reset is released, test mode entered later
        for (int up = 0; up < 2; up++) begin
            leave_test_mode();
            hold_strobe(up, 1'b1);
            rst_n = 1'b0;
            clocks(3);
            rst_n = 1'b1;
            clocks(5);
            check_pins($sformatf("%s high at reset release outside test mode", names[up]),
                       MIDDLE, 1'b0, 1'b0);
            raise_test_mode(cleared);
            check_pins($sformatf("%s held from reset into test mode, no step", names[up]),
                       MIDDLE, 1'b0, 1'b0);
            hold_strobe(up, 1'b0);
            clocks(5);
            check_pins($sformatf("%s from reset released in test mode", names[up]),
                       MIDDLE, 1'b1, 1'b0);
        end

        // strobe rising on the clock of test-mode entry, and one clock either
        // side of it
        for (int p = 0; p < 3; p++)
            for (int up = 0; up < 2; up++) begin
                leave_test_mode();
                load_code(BOTTOM + 1'b1, 7.0);
                @(posedge clk);
                #(phases[p]);
                test_mode = 1'b1;
                hold_strobe(up, 1'b1);
                clocks(8);
                check_pins($sformatf("%s rising with entry, %0.0f ns, no step",
                                     names[up], phases[p]), MIDDLE, 1'b0, 1'b0);
                hold_strobe(up, 1'b0);
                clocks(5);
                check_pins($sformatf("%s rising with entry released, %0.0f ns",
                                     names[up], phases[p]), MIDDLE, 1'b1, 1'b0);
            end

        for (int up = 0; up < 2; up++) begin
            leave_test_mode();
            test_mode = 1'b1;
            clocks(1);
            hold_strobe(up, 1'b1);
            clocks(8);
            check_pins($sformatf("%s one clock after entry counts", names[up]),
                       stepped(up), 1'b0, 1'b0);
            hold_strobe(up, 1'b0);
            clocks(5);

            leave_test_mode();
            hold_strobe(up, 1'b1);
            clocks(1);
            test_mode = 1'b1;
            clocks(8);
            check_pins($sformatf("%s one clock before entry, no step", names[up]),
                       MIDDLE, 1'b0, 1'b0);
            hold_strobe(up, 1'b0);
            clocks(5);
            check_pins($sformatf("%s one clock before entry released", names[up]),
                       MIDDLE, 1'b1, 1'b0);
        end

        // test mode dropped while a strobe is high
        for (int p = 0; p < 3; p++)
            for (int up = 0; up < 2; up++) begin
                reenter_test_mode($sformatf("before exit with %s high, %0.0f ns",
                                            names[up], phases[p]));
                hold_strobe(up, 1'b1);
                clocks(4);
                check_pins($sformatf("%s counted before exit, %0.0f ns", names[up], phases[p]),
                           stepped(up), 1'b0, 1'b0);
                @(posedge clk);
                #(phases[p]);
                test_mode = 1'b0;
                clocks(SETTLE);
                check_pins($sformatf("exit with %s high holds, %0.0f ns", names[up], phases[p]),
                           stepped(up), 1'b0, 1'b0);
                hold_strobe(up, 1'b0);
                clocks(5);
                check_pins($sformatf("%s released outside test mode, %0.0f ns, flags hold",
                                     names[up], phases[p]), stepped(up), 1'b0, 1'b0);
            end
        enter_test_mode("entry after exit with a strobe high");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
