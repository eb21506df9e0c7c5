// ============================================================================
// model_tb.sv                   Model corner at every code
// ============================================================================

`timescale 1ns / 1ps

module model_tb;

    real        vin, vout;
    real        f3db_hz, peak_db, gain;
    logic [2:0] code;
    string      path;

    filter_model dut   (.vin(vin), .code(code), .vout(vout));
    corner_meter meter (.vin(vin), .vout(vout));

    initial begin
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model_tb: no +parameters=FILE");
        code = 3'b100;
        dut.load_parameters(path);

        for (int index = 0; index < 8; index++) begin
            code = index;
            #1;
            meter.measure(f3db_hz, peak_db, gain);
            $display("model code %0d f3db_hz %.9e peak_db %.6f gain %.9f", index, f3db_hz, peak_db, gain);
        end
        $finish;
    end

endmodule
