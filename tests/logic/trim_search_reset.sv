// ============================================================================
// trim_search_reset.sv          Unknown outputs after reset
// ============================================================================

`timescale 1ns / 1ps

module trim_search_reset #(
    parameter int WIDTH = 3
);

    localparam real PERIOD = 20.0;
    localparam int  INPUTS = WIDTH + 4;

    logic             clock_on  = 1'b1;
    logic             clk       = 1'b0;
    logic             rst_n     = 1'b0;
    logic             test_mode = 1'b0;
    logic             too_high  = 1'b0;
    logic             too_low   = 1'b0;
    logic             code_load = 1'b0;
    logic [WIDTH-1:0] code_in   = '0;
    logic [WIDTH-1:0] code;
    logic             done, out_of_range;

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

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
    // Helpers
    // ------------------------------------------------------------------------

    int  checks  = 0;
    int  unknown = 0;
    bit  [2:0] seen;

    task automatic sample;
        seen |= {$isunknown(out_of_range), $isunknown(done), $isunknown(code)};
    endtask

    // One count for each output that was unknown at any sample of the case.
    task automatic tally(input string name);
        checks += 3;
        for (int k = 0; k < 3; k++) if (seen[k]) unknown++;
        if (seen != 3'b000)
            $display("FAIL %s: unknown %s%s%s", name, seen[0] ? "code " : "",
                     seen[1] ? "done " : "", seen[2] ? "out_of_range" : "");
        seen = 3'b000;
    endtask

    // bit order {code_in, code_load, too_low, too_high, test_mode}
    task automatic drive(input logic [INPUTS-1:0] levels);
        {code_in, code_load, too_low, too_high, test_mode} = levels;
    endtask

    // Outputs start unknown, as at power-up, so that a flop left out of the
    // reset shows.
    task automatic scramble;
        force dut.code         = 'x;
        force dut.done         = 1'bx;
        force dut.out_of_range = 1'bx;
        #1;
        release dut.code;
        release dut.done;
        release dut.out_of_range;
    endtask

    // Inputs hold `during` through the assertion and `levels` from one clock
    // before the release on; rst_n moves `phase` after a rising edge.
    task automatic reset_case(input string name, input logic [INPUTS-1:0] during,
                              input logic [INPUTS-1:0] levels, input real phase,
                              input bit stop_clock);
        @(posedge clk);
        scramble();
        drive(during);
        #(phase - 1.0);
        if (stop_clock) clock_on = 1'b0;
        rst_n = 1'b0;
        #1 sample();
        #(2 * PERIOD) sample();
        clock_on = 1'b1;
        repeat (2) begin
            @(posedge clk);
            #1 sample();
        end
        drive(levels);
        @(posedge clk);
        #(phase);
        rst_n = 1'b1;
        repeat (12) begin
            @(posedge clk);
            #1 sample();
        end
        tally(name);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    logic [INPUTS-1:0] undriven;
    real               phases [0:2] = '{1.0, 10.0, 19.0};

    initial begin
        // held low from time zero, with no falling edge on rst_n
        seen = 3'b000;
        repeat (3) begin
            @(posedge clk);
            #1 sample();
        end
        rst_n = 1'b1;
        repeat (12) begin
            @(posedge clk);
            #1 sample();
        end
        tally("reset from time zero");

        // every input level, held or reached only before the release
        for (int levels = 0; levels < 2 ** INPUTS; levels++) begin
            for (int p = 0; p < 3; p++)
                reset_case($sformatf("levels %b, %0.0f ns", levels[INPUTS-1:0], phases[p]),
                           levels[INPUTS-1:0], levels[INPUTS-1:0], phases[p], 1'b0);
            undriven = 'x;
            reset_case($sformatf("x inputs, then levels %b", levels[INPUTS-1:0]),
                       undriven, levels[INPUTS-1:0], 7.0, 1'b0);
            undriven = 'z;
            reset_case($sformatf("z inputs, then levels %b", levels[INPUTS-1:0]),
                       undriven, levels[INPUTS-1:0], 7.0, 1'b0);
            reset_case($sformatf("clock stopped, levels %b", levels[INPUTS-1:0]),
                       levels[INPUTS-1:0], levels[INPUTS-1:0], 7.0, 1'b1);
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
