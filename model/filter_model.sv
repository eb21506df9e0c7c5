// ============================================================================
// filter_model.sv               Real-number model of the Tow-Thomas filter
// ============================================================================

`timescale 1ns / 1ps

// All voltages are differential. Each integrator is drawn as its half
// circuit: x is the virtual-ground voltage (inverting input), v the output.
// The outer loop closes from -v2, which the crossed wiring of the banks gives.
module filter_model #(
    parameter real STEP_NS = 0.025
) (
    input  real        vin,
    input  logic [2:0] code,
    output real        vout
);

    localparam real TWO_PI = 6.283185307179586;
    localparam real DT     = STEP_NS * 1e-9;

    // ------------------------------------------------------------------------
    // Corner parameters, loaded by the bench
    // ------------------------------------------------------------------------

    // bank resistance per code (Ohm), switches included
    real r_in   [0:7];
    real r_fb   [0:7];
    real r_q    [0:7];
    real r_int  [0:7];

    // bank transfer delay per code (s)
    real tau_in  [0:7];
    real tau_fb  [0:7];
    real tau_q   [0:7];
    real tau_int [0:7];

    // integrating capacitors and virtual-ground loads (F)
    real c1, c2;
    real c_vg1  [0:7];
    real c_vg2  [0:7];

    // op-amps, index 1 and 2
    real a0      [1:2];
    real gbw_hz  [1:2];
    real p2_hz   [1:2];
    real vos     [1:2];
    real k3      [1:2];

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real x1, y1, w1, v1;
    real x2, y2, w2, v2;
    real vin_last;

    task automatic reset_state;
        x1 = 0.0; y1 = 0.0; w1 = 0.0; v1 = 0.0;
        x2 = 0.0; y2 = 0.0; w2 = 0.0; v2 = 0.0;
        vin_last = vin;
    endtask

    initial begin
        reset_state();
        vout = 0.0;
    end

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    // One "name index value" line per parameter, index 0 for scalars.
    task automatic load_parameters(input string path);
        int               file, count, index, lines;
        logic [8*8-1:0]   name;
        real              value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "filter_model: cannot open %s", path);
        lines = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %f\n", name, index, value);
            if (count == -1) break;
            if (count != 3) $fatal(1, "filter_model: %s, line %0d unparsed", path, lines + 1);
            lines++;
            case (name)
                "r_in":    r_in[index]    = value;
                "r_fb":    r_fb[index]    = value;
                "r_q":     r_q[index]     = value;
                "r_int":   r_int[index]   = value;
                "tau_in":  tau_in[index]  = value;
                "tau_fb":  tau_fb[index]  = value;
                "tau_q":   tau_q[index]   = value;
                "tau_int": tau_int[index] = value;
                "c_vg1":   c_vg1[index]   = value;
                "c_vg2":   c_vg2[index]   = value;
                "c1":      c1             = value;
                "c2":      c2             = value;
                "a0":      a0[index]      = value;
                "gbw_hz":  gbw_hz[index]  = value;
                "p2_hz":   p2_hz[index]   = value;
                "vos":     vos[index]     = value;
                "k3":      k3[index]      = value;
                default:   $fatal(1, "filter_model: %s, unknown parameter %s", path, name);
            endcase
        end
        $fclose(file);
        if (lines != 8 * 8 + 2 * 8 + 2 + 5 * 2)
            $fatal(1, "filter_model: %s holds %0d parameters, not 92", path, lines);
        load_code();
        reset_state();
    endtask

    // ------------------------------------------------------------------------
    // Tow-Thomas loop, forward Euler on a fixed grid
    // ------------------------------------------------------------------------

    // Each op-amp: dy/dt = wp1 (a0 e - y), dw/dt = wp2 (y - w) and
    // v = w - k3 w^3, with e = vos - x. The equations are written out in the
    // step rather than called as functions, which run several times slower
    // in Icarus.
    //
    // Each bank delivers g (v - tau dv/dt - x) into its virtual ground, the
    // first-order form of its transfer delay tau. Its load at the virtual
    // ground, read with the far end at AC ground, is part of c_vg.
    real wp1_1, wp2_1, wp1_2, wp2_2;
    real gain1, gain2, offset1, offset2, cubic1, cubic2;
    real g_in, g_fb, g_q, g_int, node1, node2;
    real delay_in, delay_fb, delay_q, delay_int;
    real dvin;
    real dy1, dw1, dv1, dx1;
    real dy2, dw2, dv2, dx2;

    always @(code) load_code();

    task automatic load_code;
        g_in  = 1.0 / r_in[code];
        g_fb  = 1.0 / r_fb[code];
        g_q   = 1.0 / r_q[code];
        g_int = 1.0 / r_int[code];
        delay_in  = tau_in[code];
        delay_fb  = tau_fb[code];
        delay_q   = tau_q[code];
        delay_int = tau_int[code];
        node1 = c1 + c_vg1[code];
        node2 = c2 + c_vg2[code];
        wp1_1 = TWO_PI * gbw_hz[1] / a0[1];
        wp2_1 = TWO_PI * p2_hz[1];
        wp1_2 = TWO_PI * gbw_hz[2] / a0[2];
        wp2_2 = TWO_PI * p2_hz[2];
        gain1   = a0[1];
        gain2   = a0[2];
        offset1 = vos[1];
        offset2 = vos[2];
        cubic1  = k3[1];
        cubic2  = k3[2];
    endtask

    always #(STEP_NS) begin
        // op-amps
        dy1 = wp1_1 * (gain1 * (offset1 - x1) - y1);
        dw1 = wp2_1 * (y1 - w1);
        dv1 = (1.0 - 3.0 * cubic1 * w1 * w1) * dw1;
        dy2 = wp1_2 * (gain2 * (offset2 - x2) - y2);
        dw2 = wp2_2 * (y2 - w2);
        dv2 = (1.0 - 3.0 * cubic2 * w2 * w2) * dw2;

        // input slope over the last step
        dvin     = (vin - vin_last) / DT;
        vin_last = vin;

        // first integrator, lossy
        // (c1 + c_vg1) dx1/dt = (vin - tau_in dvin/dt - x1) g_in + (-v2 + tau_fb dv2/dt - x1) g_fb
        //                     + (v1 - tau_q dv1/dt - x1) g_q + c1 dv1/dt
        dx1 = ((vin - delay_in * dvin - x1) * g_in + (-v2 + delay_fb * dv2 - x1) * g_fb
               + (v1 - delay_q * dv1 - x1) * g_q + c1 * dv1) / node1;

        // second integrator
        // (c2 + c_vg2) dx2/dt = (v1 - tau_int dv1/dt - x2) g_int + c2 dv2/dt
        dx2 = ((v1 - delay_int * dv1 - x2) * g_int + c2 * dv2) / node2;

        x1 = x1 + DT * dx1;
        y1 = y1 + DT * dy1;
        w1 = w1 + DT * dw1;
        v1 = w1 - cubic1 * w1 * w1 * w1;
        x2 = x2 + DT * dx2;
        y2 = y2 + DT * dy2;
        w2 = w2 + DT * dw2;
        v2 = w2 - cubic2 * w2 * w2 * w2;
        vout = v2;
    end

endmodule
