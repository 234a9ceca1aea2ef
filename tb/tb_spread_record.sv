// ==========================================================================
// tb_spread_record.sv   threshold flip point over drawn channels, both modes
// ==========================================================================

`timescale 1ns/1ps

module tb_spread_record;

    // ---- plusargs ----
    // +model_params=FILE   parameters of the corner
    // +draws=FILE          one channel a line, offsets in mV:
    //                      vref shp_vcal base disc
    // +vbl_mv=X            VBL
    // +out=FILE            one line a channel: code0 cycles0 flip0_mv code1 cycles1 flip1_mv
    //   flipN_mv   VTH at the flip point in mode N, above nominal VREF
    //              (mode 0) or VBL (mode 1)
    //   cyclesN    from EN to CAL_DONE, -1 when it never rose

    localparam real    TCLK_NS     = 25.0;
    localparam real    EN_PHASE_NS = 3.7;
    localparam real    READ_NS     = 10.0;    // after CK rises, before CLK falls
    localparam integer CAL_LIMIT   = 128;
    localparam integer REST_CYCLES = 40;      // 4 peaking times with EN low
    localparam real    PROBE_MV    = 100.0;   // flip point search bracket, +-
    localparam integer PROBES      = 26;

    logic       clk  = 1'b0;
    logic       en   = 1'b0;
    logic       mode = 1'b0;
    real        vbl_mv = 0.0;
    real        vth_mv = 0.0;
    logic       hit, cal_done, cal, comp;
    logic [4:0] trim;
    real        shp_mv;

    pt_channel_model u_ch (.clk, .en, .mode, .vbl_mv, .vth_mv, .hit, .cal_done, .cal, .trim, .comp, .shp_mv);

    always #(TCLK_NS / 2.0) clk = ~clk;

    // ---- calibration from EN ----
    task automatic calibrate(output integer cycles);
        @(negedge clk);
        #(EN_PHASE_NS) en = 1'b1;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < CAL_LIMIT) begin
            @(posedge clk);
            #2 cycles += 1;
        end
        if (cal_done !== 1'b1) cycles = -1;
    endtask

    // ---- one decision at a threshold ----
    task automatic decide_at(input real x_mv, output logic decision);
        vth_mv = x_mv;
        @(posedge clk);
        #(READ_NS) decision = comp;
    endtask

    // ---- flip point of the threshold by bisection ----
    // The model's noise is off for the probes, so the flip point is the
    // static threshold. It is cleared as well as stopped, because the noise
    // only decays by one correlation step a cycle once its rms is zero.
    task automatic find_flip(output real flip_mv);
        real  enc_e, lo, hi, mid;
        logic d;
        enc_e = u_ch.enc_e;
        u_ch.enc_e = 0.0;
        u_ch.u_frontend.noise_mv = 0.0;
        lo = -PROBE_MV;
        hi = PROBE_MV;
        decide_at(lo, d);
        if (d !== 1'b1) $fatal(1, "tb_spread_record: mode %0d, no decision 1 at VTH %g mV", mode, lo);
        decide_at(hi, d);
        if (d !== 1'b0) $fatal(1, "tb_spread_record: mode %0d, no decision 0 at VTH %g mV", mode, hi);
        for (int k = 0; k < PROBES; k++) begin
            mid = 0.5 * (lo + hi);
            decide_at(mid, d);
            if (d) lo = mid;
            else   hi = mid;
        end
        flip_mv = 0.5 * (lo + hi);
        u_ch.enc_e = enc_e;
    endtask

    // ---- one channel in one mode ----
    // MODE changes only while EN is low. The rest lets the noise, cleared
    // by the last search, regain its full rms before the votes.
    task automatic run_mode(input logic m, output integer code, output integer cycles, output real flip_mv);
        mode = m;
        repeat (REST_CYCLES) @(posedge clk);
        vth_mv = u_ch.gain_mv_fc;
        calibrate(cycles);
        code = trim;
        find_flip(flip_mv);
        @(negedge clk);
        #5.3 en = 1'b0;
    endtask

    initial begin
        string  in_path, out_path;
        integer fd_in, fd_out, n, code0, code1, cycles0, cycles1;
        real    vref, shp_vcal, base, disc, flip0, flip1;

        if (!$value$plusargs("draws=%s", in_path))    $fatal(1, "tb_spread_record: no +draws=FILE");
        if (!$value$plusargs("out=%s", out_path))     $fatal(1, "tb_spread_record: no +out=FILE");
        if (!$value$plusargs("vbl_mv=%f", vbl_mv))    $fatal(1, "tb_spread_record: no +vbl_mv=X");
        fd_in = $fopen(in_path, "r");
        if (fd_in == 0) $fatal(1, "tb_spread_record: cannot open %s", in_path);
        fd_out = $fopen(out_path, "w");
        if (fd_out == 0) $fatal(1, "tb_spread_record: cannot write %s", out_path);

        // The model reads its parameter file at time 0.
        #1;
        if (u_ch.u_disc.t_dec_ns >= READ_NS)
            $fatal(1, "tb_spread_record: t_dec_ns %g leaves no time to read a decision", u_ch.u_disc.t_dec_ns);

        n = 0;
        while ($fscanf(fd_in, "%f %f %f %f", vref, shp_vcal, base, disc) == 4) begin
            u_ch.set_levels(vref, shp_vcal, base);
            u_ch.set_offset(disc);
            run_mode(1'b0, code0, cycles0, flip0);
            run_mode(1'b1, code1, cycles1, flip1);
            $fdisplay(fd_out, "%0d %0d %.6f %0d %0d %.6f", code0, cycles0, flip0, code1, cycles1, flip1);
            n += 1;
        end
        if (!$feof(fd_in)) $fatal(1, "tb_spread_record: %s: not four numbers after %0d draws", in_path, n);
        $fclose(fd_in);
        $fclose(fd_out);
        $display("tb_spread_record: %0d draws", n);
        $finish;
    end

endmodule
