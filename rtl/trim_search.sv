// ============================================================================
// trim_search.sv                Trim code search for the filter corner
// ============================================================================

`timescale 1ns / 1ps

module trim_search #(
    parameter int WIDTH = 3
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             test_mode,
    input  logic             too_high,
    input  logic             too_low,
    input  logic [WIDTH-1:0] code_in,
    input  logic             code_load,
    output logic [WIDTH-1:0] code,
    output logic             done,
    output logic             out_of_range
);

    // middle code, 100 at width 3 and 1000 at width 4
    localparam logic [WIDTH-1:0] CODE_RESET = 1 << (WIDTH - 1);
    localparam logic [WIDTH-1:0] CODE_MAX   = '1;
    localparam logic [WIDTH-1:0] CODE_MIN   = '0;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // ------------------------------------------------------------------------
    // Input synchronisers and edge detect
    // ------------------------------------------------------------------------

    // bit order {code_load, too_low, too_high, test_mode}
    logic [3:0] async_in, meta, sync, last, rise;

    assign async_in = {code_load, too_low, too_high, test_mode};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            meta <= '0;
            sync <= '0;
            last <= '0;
        end else begin
            meta <= async_in;
            sync <= meta;
            last <= sync;
        end

    assign rise = sync & ~last;

    logic test_sync, high_sync, low_sync;
    logic test_entry, high_rise, low_rise, load_rise;

    assign test_sync  = sync[0];
    assign high_sync  = sync[1];
    assign low_sync   = sync[2];
    assign test_entry = rise[0];
    assign high_rise  = rise[1];
    assign low_rise   = rise[2];
    assign load_rise  = rise[3];

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    // A rising strobe counts only while the other strobe is low, so two
    // strobes rising together, or one rising over the other, give no step.
    // Once out of range the code is frozen for the tester to read. A test-mode
    // entry takes priority over a strobe that rises on its clock, and that
    // strobe never counts, so a strobe high at entry or at reset release
    // must fall and rise again.
    logic step_up, step_down;

    assign step_up   = high_rise & ~low_sync  & ~out_of_range;
    assign step_down = low_rise  & ~high_sync & ~out_of_range;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code         <= CODE_RESET;
            done         <= 1'b0;
            out_of_range <= 1'b0;
        end else if (test_entry) begin
            code         <= CODE_RESET;
            done         <= 1'b0;
            out_of_range <= 1'b0;
        end else if (test_sync) begin
            if (step_up) begin
                if (code == CODE_MAX) out_of_range <= 1'b1;
                else                  code         <= code + 1'b1;
            end

            if (step_down) begin
                if (code == CODE_MIN) out_of_range <= 1'b1;
                else                  code         <= code - 1'b1;
            end

            done <= ~(high_sync | low_sync) & ~out_of_range;
        end else if (load_rise) begin
            // code_in is not synchronised. It is sampled at most about 3
            // clocks after the rise of code_load, inside the 4 clocks for
            // which firmware holds it.
            code <= code_in;
        end

endmodule
