// ==========================================================================
// pt_disc_model.sv   discriminator with offset and measured trim DAC
// ==========================================================================

`timescale 1ns/1ps

module pt_disc_model (
    input  real        shp_mv,
    input  real        vth_mv,
    input  real        vbl_mv,
    input  logic       mode,       // 0: specification's channel, 1: matrix
    input  logic       cal,        // calibration inputs, half-step cell on
    input  logic [4:0] trim,
    output logic       comp
);

    // Trip point of each code (INP - VTH) from the trim bench, the input
    // offset of one chip, and the latch delay from the decision bench.
    real trip_mv [0:31];
    real offset_mv  = 0.0;
    real t_dec_ns   = 3.0;

    initial begin
        comp = 1'b0;
        for (int c = 0; c < 32; c++) trip_mv[c] = 0.0;
    end

    function automatic real half_step_mv();
        return 0.5 * (trip_mv[31] - trip_mv[0]) / 31.0;
    endfunction

    function automatic real trip_point_mv(input logic [4:0] code, input logic cal_on);
        return trip_mv[code] + offset_mv - (cal_on ? half_step_mv() : 0.0);
    endfunction

    // ---- decision on the clock rise ----
    // With CAL on, mode 0 puts both preamplifier inputs on VCAL, so the
    // input is zero; mode 1 leaves INP on the live shaper output and puts
    // INN on VBL, so the shaper's noise reaches the votes.
    task automatic decide();
        real vin;
        vin = cal ? (mode ? shp_mv - vbl_mv : 0.0) : shp_mv - vth_mv;
        comp <= #(t_dec_ns) (vin > trip_point_mv(trim, cal));
    endtask

endmodule
