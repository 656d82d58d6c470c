// =============================================================================
// blovey_tb.sv            Tones into the Blovey model, a record out
// =============================================================================
// Drives the model from a 100 ohm differential source with two tones at
// 25 and 31.25 MHz (the IF tones of 5.525 and 5.53125 GHz), each of the
// available power +tone_dbm=P, and writes time, v_emf, v_port and v_if every
// step from 0 to 200 ns into +record=FILE. en is high throughout, or low
// from +power_down_ns=START to +wake_ns=STOP when both are given.

`timescale 1ps / 1fs

module blovey_tb;

    localparam real STEP_PS    = 10.0;
    localparam real STOP_PS    = 200000.0;
    localparam real SOURCE_OHM = 100.0;
    localparam real PI         = 3.141592653589793;

    logic clk = 1'b0;
    logic en = 1'b1;
    real  v_emf = 0.0, v_port, i_if, v_if;
    real  tone_dbm, amplitude, t_s;
    real  power_down_ns = -1.0, wake_ns = -1.0;
    integer fd;
    string record;

    blovey_model #(.STEP_PS(STEP_PS)) dut (
        .clk(clk), .en(en), .v_emf(v_emf), .v_port(v_port), .i_if(i_if), .v_if(v_if));

    initial begin
        if (!$value$plusargs("tone_dbm=%f", tone_dbm)) $fatal(1, "tb: no +tone_dbm=P given");
        if (!$value$plusargs("record=%s", record)) $fatal(1, "tb: no +record=FILE given");
        if ($value$plusargs("power_down_ns=%f", power_down_ns) != $value$plusargs("wake_ns=%f", wake_ns))
            $fatal(1, "tb: +power_down_ns and +wake_ns go together");
        fd = $fopen(record, "w");
        if (fd == 0) $fatal(1, "tb: cannot write %s", record);

        // available power A^2 / (8 Rs) of each tone
        amplitude = $sqrt(8.0 * SOURCE_OHM * 1.0e-3 * 10.0 ** (tone_dbm / 10.0));

        for (real t_ps = 0.0; t_ps <= STOP_PS; t_ps += STEP_PS) begin
            t_s   = t_ps * 1.0e-12;
            v_emf = amplitude * ($cos(2.0 * PI * 25.0e6 * t_s) + $cos(2.0 * PI * 31.25e6 * t_s));
            en    = !(t_ps >= power_down_ns * 1.0e3 && t_ps < wake_ns * 1.0e3);
            #(STEP_PS / 2.0) clk = 1'b1;
            $fwrite(fd, "%.9e %.12e %.12e %.12e\n", t_s, v_emf, v_port, v_if);
            #(STEP_PS / 2.0) clk = 1'b0;
        end
        $fclose(fd);
        $finish;
    end

endmodule
