// ============================================================================
// trim_search_cosim.sv          Trim search with vector ports for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// The co-simulation shim takes ports in its own order, so the search is
// wrapped with one input vector and one output vector. The node list of the
// d_cosim instance starts at the most significant bit, as a concatenation
// reads, so ins is listed from code_load down to clk. The table is that of
// width 3; at width 4 code_in takes bits 5 to 8 of ins and code_load bit 9,
// and code takes bits 0 to 3 of outs, done bit 4 and out_of_range bit 5.
//
//   Bit  ins         outs
//   0    clk         code[0]
//   1    rst_n       code[1]
//   2    test_mode   code[2]
//   3    too_high    done
//   4    too_low     out_of_range
//   5    code_in[0]
//   6    code_in[1]
//   7    code_in[2]
//   8    code_load

module trim_search_cosim #(
    parameter int WIDTH = 3
) (
    input  logic [WIDTH+5:0] ins,
    output logic [WIDTH+1:0] outs
);

    trim_search #(
        .WIDTH (WIDTH)
    ) search (
        .clk          (ins[0]),
        .rst_n        (ins[1]),
        .test_mode    (ins[2]),
        .too_high     (ins[3]),
        .too_low      (ins[4]),
        .code_in      (ins[WIDTH+4:5]),
        .code_load    (ins[WIDTH+5]),
        .code         (outs[WIDTH-1:0]),
        .done         (outs[WIDTH]),
        .out_of_range (outs[WIDTH+1])
    );

endmodule
