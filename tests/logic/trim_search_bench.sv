// ============================================================================
// trim_search_bench.sv          Self-checking trim search around the model
// ============================================================================

`timescale 1ns / 1ps

module trim_search_bench;

    localparam real PERIOD = 20.0;
    localparam real SKEW   = 7.0;
    localparam int  SEED   = 130;

    logic       clk       = 1'b0;
    logic       rst_n     = 1'b0;
    logic [2:0] code_in   = 3'b000;
    logic       code_load = 1'b0;
    logic       test_mode, too_high, too_low;
    logic [2:0] code;
    logic       done, out_of_range;
    real        vin, vout;

    always #(PERIOD / 2) clk = ~clk;

    trim_search dut (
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

    filter_model model (.vin(vin), .code(code), .vout(vout));

    trim_search_tester #(
        .PERIOD (PERIOD),
        .SKEW   (SKEW)
    ) tester (
        .clk          (clk),
        .test_mode    (test_mode),
        .too_high     (too_high),
        .too_low      (too_low),
        .code         (code),
        .done         (done),
        .out_of_range (out_of_range),
        .vin          (vin),
        .vout         (vout)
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

    task automatic check_pins(input string name, input logic [2:0] want_code,
                              input logic want_done, input logic want_range);
        check(name, code === want_code && done === want_done && out_of_range === want_range,
              $sformatf("expected %b %b %b", want_code, want_done, want_range));
    endtask

    // trimmed-corner rows, from the plusargs
    real row_low_hz, row_high_hz;
    int  max_strobes;

    function automatic bit in_window(input real f3db_hz);
        return f3db_hz >= row_low_hz && f3db_hz <= row_high_hz;
    endfunction

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #(SKEW);
    endtask

    // ------------------------------------------------------------------------
    // Tester and firmware steps
    // ------------------------------------------------------------------------

    task automatic enter_test_mode(input string name);
        logic cleared;
        tester.enter_test_mode(cleared);
        check({name, ", entry clears done"}, cleared === 1'b1);
        check_pins({name, ", entry"}, 3'b100, 1'b1, 1'b0);
    endtask

    task automatic reenter_test_mode(input string name);
        tester.leave_test_mode();
        enter_test_mode(name);
    endtask

    task automatic reset_pulse(input string name);
        rst_n = 1'b0;
        clocks(3);
        check_pins({name, ", reset asserted"}, 3'b100, 1'b0, 1'b0);
        rst_n = 1'b1;
        clocks(5);
    endtask

    // Firmware at its minimum timing: code_load high for two clocks and
    // code_in replaced exactly four clocks after the rise of code_load.
    task automatic load_code(input logic [2:0] value, input real offset);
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

    // A search that lands in the rows, or that ends out of range at the end
    // that no code can leave. The corner falls with the code at every draw,
    // because every count adds resistance. The end code is judged against
    // the tester's guarded window rather than the rows, because a reading
    // between the two edges still raises a strobe and ends out of range.
    task automatic search_and_check(input string name, output bit landed, output real f3db_hz);
        int  strobes;
        bit  beyond;
        tester.search(max_strobes, f3db_hz, strobes);
        landed = done === 1'b1 && out_of_range === 1'b0 && in_window(f3db_hz)
                 && code === tester.measured_code;
        beyond = out_of_range === 1'b1 && done === 1'b0 && code === tester.measured_code
                 && ((code === 3'b111 && f3db_hz > tester.strobe_high_hz)
                  || (code === 3'b000 && f3db_hz < tester.strobe_low_hz));
        check(name, landed || beyond,
              $sformatf("after %0d strobes, corner %.4f MHz at code %b", strobes,
                        f3db_hz / 1e6, tester.measured_code));
    endtask

    // ------------------------------------------------------------------------
    // Model parameters
    // ------------------------------------------------------------------------

    real r_in_nominal   [0:7], r_fb_nominal   [0:7], r_q_nominal   [0:7], r_int_nominal   [0:7];
    real tau_in_nominal [0:7], tau_fb_nominal [0:7], tau_q_nominal [0:7], tau_int_nominal [0:7];
    real c1_nominal, c2_nominal;

    task automatic keep_nominal;
        for (int c = 0; c < 8; c++) begin
            r_in_nominal[c]    = model.r_in[c];
            r_fb_nominal[c]    = model.r_fb[c];
            r_q_nominal[c]     = model.r_q[c];
            r_int_nominal[c]   = model.r_int[c];
            tau_in_nominal[c]  = model.tau_in[c];
            tau_fb_nominal[c]  = model.tau_fb[c];
            tau_q_nominal[c]   = model.tau_q[c];
            tau_int_nominal[c] = model.tau_int[c];
        end
        c1_nominal = model.c1;
        c2_nominal = model.c2;
    endtask

    // A bank's delay is its resistance times the capacitance of its inner
    // nodes, so each tau follows its bank's resistance ratio at that code.
    task automatic scale_banks(input int c, input real in_ratio, input real fb_ratio,
                               input real q_ratio, input real int_ratio);
        model.r_in[c]    = r_in_nominal[c]    * in_ratio;
        model.r_fb[c]    = r_fb_nominal[c]    * fb_ratio;
        model.r_q[c]     = r_q_nominal[c]     * q_ratio;
        model.r_int[c]   = r_int_nominal[c]   * int_ratio;
        model.tau_in[c]  = tau_in_nominal[c]  * in_ratio;
        model.tau_fb[c]  = tau_fb_nominal[c]  * fb_ratio;
        model.tau_q[c]   = tau_q_nominal[c]   * q_ratio;
        model.tau_int[c] = tau_int_nominal[c] * int_ratio;
    endtask

    task automatic scale_model(input real r_scale, input real c_scale);
        for (int c = 0; c < 8; c++) scale_banks(c, r_scale, r_scale, r_scale, r_scale);
        model.c1 = c1_nominal * c_scale;
        model.c2 = c2_nominal * c_scale;
        model.load_code();
    endtask

    // ------------------------------------------------------------------------
    // Kit spread
    // ------------------------------------------------------------------------

    // Sigmas from $PDK_ROOT/sky130A/libs.tech/combined:
    //   res_high_po sheet      3.5%   continuous/parameters_res_nom.spice, sw_sky130_fd_pr__res_high_po_rs
    //   poly head              2.5%   continuous/parameters_res_nom.spice, sw_poly_head_res
    //   body mismatch      2.06e-2    continuous/models_global.spice, sw_mm_sky130_fd_pr__res_high_po, over sqrt(w l)
    //   head mismatch      6.30e-2    continuous/models_global.spice, sw_mm_sky130_fd_pr__res_generic_po_head, over sqrt(w)
    //   MIM area cap           2.7%   continuous/parameters_cap_nom.spice, sw_cap_mim_ca
    //   MIM edge           0.024 um   continuous/parameters_cap_nom.spice, sw_cap_mim_dw (0.15 um nominal)
    //   MIM mismatch       4.70e-3    continuous/models_global.spice, sw_mm_cmim, over sqrt(wc lc)
    // Body and head resistance follow sky130_fd_pr__res_high_po in
    // continuous/models_resistors.spice: body 325 Ohm/sq over (l + 0.247) by
    // (w - 0.001), head 345.8 Ohm over (w - 0.001 + 0.1558), sizes in um.
    localparam real SIGMA_SHEET      = 0.035;
    localparam real SIGMA_HEAD       = 0.025;
    localparam real MISMATCH_BODY    = 2.06e-2;
    localparam real MISMATCH_HEAD    = 6.3e-2;
    localparam real SIGMA_MIM_AREA   = 0.027;
    localparam real SIGMA_MIM_EDGE   = 0.024;
    localparam real MIM_EDGE         = 0.15;
    localparam real MISMATCH_MIM     = 4.7e-3;

    // bank units and integrating capacitors as drawn
    localparam real UNIT_W           = 1.41;
    localparam real LOOP_UNIT_L      = 16.29;
    localparam real DAMPING_UNIT_L   = 11.17;
    localparam real MIM_SIDE         = 70.77;

    // eight bank instances (rin, rfb, rq, rint, each p and n) of 10 units
    localparam int  BANKS            = 8;
    localparam int  UNITS            = 10;

    int  seed;
    real unit_ohm [0:BANKS*UNITS-1];
    real bank_ratio [0:BANKS-1][0:7];
    real c1_ratio, c2_ratio;

    function automatic real normal;
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Every draw seeds its own stream from its number, so draw n is the same
    // whatever worker runs it. The number is mixed first (murmur3's
    // finaliser), because $dist_normal gives nearly equal first values from
    // neighbouring seeds.
    function automatic int draw_seed(input int n);
        int unsigned h;
        h = n * 32'h9e3779b9 + SEED;
        h = (h ^ (h >> 16)) * 32'h85ebca6b;
        h = (h ^ (h >> 13)) * 32'hc2b2ae35;
        return h ^ (h >> 16);
    endfunction

    function automatic real body_ohm(input real length);
        return 325.0 * (length + 0.247) / (UNIT_W - 0.001);
    endfunction

    function automatic real head_ohm;
        return 345.8312 / (UNIT_W - 0.001 + 0.1558);
    endfunction

    // Fixed part of one unit and two in parallel, then the bit-2 part of one
    // unit, the bit-1 part of two in parallel and the bit-0 part of four in
    // parallel; a part counts when its code bit is 1.
    function automatic real bank_ohm(input int bank, input int code_value, input bit nominal);
        real units [0:UNITS-1];
        real length, total, part;
        length = bank >= 4 && bank < 6 ? DAMPING_UNIT_L : LOOP_UNIT_L;
        for (int u = 0; u < UNITS; u++)
            units[u] = nominal ? body_ohm(length) + head_ohm() : unit_ohm[bank * UNITS + u];
        total = units[0] + 1.0 / (1.0 / units[1] + 1.0 / units[2]);
        if (code_value[2]) total += units[3];
        if (code_value[1]) total += 1.0 / (1.0 / units[4] + 1.0 / units[5]);
        if (code_value[0]) begin
            part = 0.0;
            for (int u = 6; u < 10; u++) part += 1.0 / units[u];
            total += 1.0 / part;
        end
        return total;
    endfunction

    function automatic real mim_farad(input real area_factor, input real edge_um, input real mismatch);
        real side;
        side = MIM_SIDE + edge_um;
        return 2.0e-15 * area_factor * side * side * (1.0 + MISMATCH_MIM * mismatch / side);
    endfunction

    task automatic draw_die(input int n);
        real sheet, head, area, side, length, nominal, body_draw, head_draw;
        real cap [0:3];
        seed  = draw_seed(n);
        sheet = 1.0 + SIGMA_SHEET * normal();
        head  = 1.0 + SIGMA_HEAD * normal();
        area  = 1.0 + SIGMA_MIM_AREA * normal();
        side  = MIM_EDGE + SIGMA_MIM_EDGE * normal();

        for (int bank = 0; bank < BANKS; bank++) begin
            length = bank >= 4 && bank < 6 ? DAMPING_UNIT_L : LOOP_UNIT_L;
            for (int u = 0; u < UNITS; u++) begin
                body_draw = normal();
                head_draw = normal();
                unit_ohm[bank * UNITS + u] =
                    body_ohm(length) * sheet * (1.0 + MISMATCH_BODY / $sqrt(UNIT_W * length) * body_draw)
                  + head_ohm() * head * (1.0 + MISMATCH_HEAD / $sqrt(UNIT_W) * head_draw);
            end
        end
        for (int k = 0; k < 4; k++) cap[k] = mim_farad(area, side, normal());

        for (int bank = 0; bank < BANKS; bank++)
            for (int c = 0; c < 8; c++)
                bank_ratio[bank][c] = bank_ohm(bank, c, 1'b0) / bank_ohm(bank, c, 1'b1);
        nominal  = mim_farad(1.0, MIM_EDGE, 0.0);
        c1_ratio = (cap[0] + cap[1]) / (2.0 * nominal);
        c2_ratio = (cap[2] + cap[3]) / (2.0 * nominal);
    endtask

    // The model is the half circuit, so each bank takes the mean of its p
    // and n instances.
    task automatic apply_die;
        for (int c = 0; c < 8; c++)
            scale_banks(c, (bank_ratio[0][c] + bank_ratio[1][c]) / 2.0,
                           (bank_ratio[2][c] + bank_ratio[3][c]) / 2.0,
                           (bank_ratio[4][c] + bank_ratio[5][c]) / 2.0,
                           (bank_ratio[6][c] + bank_ratio[7][c]) / 2.0);
        model.c1 = c1_nominal * c1_ratio;
        model.c2 = c2_nominal * c2_ratio;
        model.load_code();
    endtask

    // ------------------------------------------------------------------------
    // Fixed sequence
    // ------------------------------------------------------------------------

    task automatic fixed_sequence;
        int         strobes_taken;
        bit         landed;
        real        f3db_hz, searched_hz, reloaded_hz;
        logic [2:0] searched_code;

        // search at the model's parameters
        enter_test_mode("nominal");
        search_and_check("nominal search", landed, searched_hz);
        check("nominal search lands in the window", landed);
        searched_code = code;
        $display("nominal: code %b, corner %.4f MHz", searched_code, searched_hz / 1e6);

        // exit holds the result
        tester.leave_test_mode();
        check_pins("exit holds code and flags", searched_code, 1'b1, 1'b0);

        // strobes ignored outside test mode
        tester.strobe(1'b1, 1'b0, 3, 5);
        tester.strobe(1'b0, 1'b1, 3, 5);
        tester.strobe(1'b1, 1'b1, 3, 5);
        tester.strobe(1'b1, 1'b0, 2, 2);
        tester.strobe(1'b0, 1'b1, 40, 5);
        check_pins("strobes ignored outside test mode", searched_code, 1'b1, 1'b0);

        // reset and reload by firmware
        reset_pulse("reload");
        check_pins("reset loads 100", 3'b100, 1'b0, 1'b0);
        load_code(searched_code, 7.0);
        check_pins("firmware reload", searched_code, 1'b0, 1'b0);
        tester.measure(reloaded_hz);
        check("reloaded corner equals searched corner",
              $abs(reloaded_hz / searched_hz - 1.0) < 1e-4,
              $sformatf("%.6f against %.6f MHz", reloaded_hz / 1e6, searched_hz / 1e6));

        // out of range at 111: half the resistance, every code too high
        scale_model(0.5, 1.0);
        reenter_test_mode("fast die");
        search_and_check("fast die search", landed, f3db_hz);
        check_pins("fast die ends out of range", 3'b111, 1'b0, 1'b1);
        tester.strobe(1'b0, 1'b1, 3, 5);
        check_pins("code frozen after out_of_range at 111", 3'b111, 1'b0, 1'b1);
        tester.leave_test_mode();
        check_pins("exit holds out_of_range", 3'b111, 1'b0, 1'b1);
        enter_test_mode("re-entry after out_of_range");

        // out of range at 000: two and a half times the capacitance
        scale_model(1.0, 2.5);
        reenter_test_mode("slow die");
        search_and_check("slow die search", landed, f3db_hz);
        check_pins("slow die ends out of range", 3'b000, 1'b0, 1'b1);
        tester.strobe(1'b1, 1'b0, 3, 5);
        check_pins("code frozen after out_of_range at 000", 3'b000, 1'b0, 1'b1);

        // reset in the middle of a search, with a strobe high and test mode held
        scale_model(1.0, 1.3);
        reenter_test_mode("mid-search reset");
        tester.search(1, f3db_hz, strobes_taken);
        check("mid-search reset, first step taken", code === 3'b011);
        tester.too_low = 1'b1;
        clocks(1);
        rst_n = 1'b0;
        clocks(3);
        check_pins("reset asserted mid-search", 3'b100, 1'b0, 1'b0);
        tester.too_low = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        clocks(8);
        check_pins("reset released in test mode", 3'b100, 1'b1, 1'b0);
        search_and_check("search after mid-search reset", landed, f3db_hz);
        check("search after mid-search reset lands", landed);
    endtask

    // ------------------------------------------------------------------------
    // Die draws
    // ------------------------------------------------------------------------

    int landed_count = 0;

    // The model restarts from rest once the entry has loaded code 100, so a
    // draw's corners do not carry the last digits of the die before it.
    task automatic run_draws(input int first, input int count, input int corner_file);
        bit  landed;
        real f3db_hz;
        for (int n = first; n < first + count; n++) begin
            draw_die(n);
            apply_die();
            reenter_test_mode($sformatf("draw %0d", n));
            model.reset_state();
            search_and_check($sformatf("draw %0d", n), landed, f3db_hz);
            if (landed) landed_count++;
            if (corner_file != 0)
                $fdisplay(corner_file, "%0d %.6e %b %.6e %0d", n, tester.first_hz, code,
                          f3db_hz, landed);
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    string parameter_path;
    string corner_path = "";
    bit    with_sequence;
    int    first_draw, draws;
    int    corner_file = 0;

    initial begin
        if (!$value$plusargs("parameters=%s", parameter_path))
            $fatal(1, "trim_search_bench: no +parameters=FILE");
        if (!$value$plusargs("first_draw=%d", first_draw))
            $fatal(1, "trim_search_bench: no +first_draw=N");
        if (!$value$plusargs("draws=%d", draws))
            $fatal(1, "trim_search_bench: no +draws=N");
        if (!$value$plusargs("max_strobes=%d", max_strobes))
            $fatal(1, "trim_search_bench: no +max_strobes=N");
        if (!$value$plusargs("row_low_hz=%f", row_low_hz))
            $fatal(1, "trim_search_bench: no +row_low_hz=HZ");
        if (!$value$plusargs("row_high_hz=%f", row_high_hz))
            $fatal(1, "trim_search_bench: no +row_high_hz=HZ");
        if (first_draw < 0 || draws < 0 || max_strobes < 1)
            $fatal(1, "trim_search_bench: +first_draw=%0d +draws=%0d +max_strobes=%0d",
                   first_draw, draws, max_strobes);
        with_sequence = $test$plusargs("sequence");
        void'($value$plusargs("corners=%s", corner_path));
        if (corner_path != "") begin
            corner_file = $fopen(corner_path, "w");
            if (corner_file == 0) $fatal(1, "trim_search_bench: cannot write %s", corner_path);
            $fdisplay(corner_file, "# draw corner_100_hz code corner_hz landed");
        end

        // reset, then the model once the code is known
        clocks(3);
        if (with_sequence) check_pins("power-on reset", 3'b100, 1'b0, 1'b0);
        rst_n = 1'b1;
        clocks(5);
        model.load_parameters(parameter_path);
        keep_nominal();

        if (with_sequence) fixed_sequence();
        run_draws(first_draw, draws, corner_file);
        if (corner_file != 0) $fclose(corner_file);

        checks   += tester.checks;
        failures += tester.failures;
        $display("%0d measurements", tester.measurements);
        $display("draws = %0d", draws);
        $display("landed = %0d", landed_count);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
