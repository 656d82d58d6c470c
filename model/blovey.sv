// =============================================================================
// blovey.sv               Blovey real-number model
// =============================================================================
// The mixer as the chain of three equations, with the RF tone carried at its
// IF (an RF tone of amplitude A at 5.525 GHz is a 25 MHz tone of amplitude A):
//
//   source and port     v_port = v_emf |Zin / (Zin + Rs)|,  Rs = 100 ohm
//   front end           i_if   = Gc v_port + G3 v_port^3
//   transimpedance      v_tia  = r1 i_if
//   IF pole             dv_if/dt = 2 pi fp (v_tia - v_if)
//
// G3 is the cubic of the whole running chain, referred to the RF port: the
// front end's and the transimpedance stage's third-order products each turn
// with the tone spacing, and only their sum at the output stands in phase
// with the linear path, so the chain's cubic sits in one memoryless term.
//
// Every parameter is read from the file named by +params=FILE, which
// blovey.model_bench writes from the block simulations of one corner. A
// missing file or parameter stops the run with $fatal.
//
// With en low the mixer is powered down: i_if and v_if are held at zero and
// the pole restarts from zero when en rises. The circuit's wake-up time is
// not modelled; the startup bench measures it on transistors.

`timescale 1ps / 1fs

module blovey_model #(
    parameter real STEP_PS = 10.0            // fixed step, 1/500 of the IF pole's time constant at 1 GHz
) (
    input  logic clk,                        // one rising edge every STEP_PS
    input  logic en,                         // high for operation
    input  real  v_emf,                      // differential source EMF, volts
    output real  v_port,                     // differential RF-port voltage, volts
    output real  i_if,                       // differential IF current into X, amperes
    output real  v_if                        // differential IF output, volts
);

    localparam real SOURCE_OHM = 100.0;      // the specification's differential source
    localparam real PI = 3.141592653589793;

    // parameters of the corner
    real zin_re_ohm, zin_im_ohm;             // RF-port impedance at 5.525 GHz
    real gc_s, g3_s_per_v2;                  // front-end conversion, the chain's cubic
    real r1_ohm;                             // transimpedance
    real fp_hz;                              // IF pole

    real divider;                            // |Zin / (Zin + Rs)|
    real pole_step;                          // share of the pole's error taken each step
    real v_tia;

    // -------------------------------------------------------------------------
    // parameter file: one "name value" pair a line
    // -------------------------------------------------------------------------

    function automatic real parameter_value(input string file, input string wanted);
        integer fd, count;
        string  name;
        real    value;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "model: cannot open parameter file %s", file);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", name, value);
            if (count == 2 && name == wanted) begin
                $fclose(fd);
                return value;
            end
            if (count != 2 && !$feof(fd)) $fatal(1, "model: unreadable line in %s", file);
        end
        $fclose(fd);
        $fatal(1, "model: %s holds no %s", file, wanted);
        return 0.0;
    endfunction

    initial begin
        string file;
        if (!$value$plusargs("params=%s", file)) $fatal(1, "model: no +params=FILE given");
        zin_re_ohm    = parameter_value(file, "zin_re_ohm");
        zin_im_ohm    = parameter_value(file, "zin_im_ohm");
        gc_s          = parameter_value(file, "gc_s");
        g3_s_per_v2   = parameter_value(file, "g3_s_per_v2");
        r1_ohm        = parameter_value(file, "r1_ohm");
        fp_hz         = parameter_value(file, "fp_hz");
        if (gc_s <= 0.0 || r1_ohm <= 0.0 || fp_hz <= 0.0)
            $fatal(1, "model: gc_s, r1_ohm and fp_hz must be positive");

        divider   = $sqrt(zin_re_ohm ** 2 + zin_im_ohm ** 2)
                  / $sqrt((zin_re_ohm + SOURCE_OHM) ** 2 + zin_im_ohm ** 2);
        pole_step = 1.0 - $exp(-2.0 * PI * fp_hz * STEP_PS * 1.0e-12);
        v_if      = 0.0;
    end

    // -------------------------------------------------------------------------
    // the chain, one fixed step a clock edge
    // -------------------------------------------------------------------------

    always @(posedge clk) begin
        v_port = divider * v_emf;
        if (en) begin
            i_if  = gc_s * v_port + g3_s_per_v2 * v_port ** 3;
            v_tia = r1_ohm * i_if;
            v_if  = v_if + pole_step * (v_tia - v_if);
        end else begin
            i_if  = 0.0;
            v_tia = 0.0;
            v_if  = 0.0;
        end
    end

endmodule
