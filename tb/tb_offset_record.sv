// ==========================================================================
// tb_offset_record.sv   calibrated code over a list of offsets
// ==========================================================================

`timescale 1ns/1ps

module tb_offset_record;

    // ---- plusargs ----
    // +model_params=FILE   parameters of the corner
    // +offsets=FILE        one discriminator offset in mV a line
    // +out=FILE            one line a calibration: offset_mv code cycles
    //                      (cycles from EN to CAL_DONE, -1 when it never rose)

    localparam real    TCLK_NS     = 25.0;
    localparam real    EN_PHASE_NS = 3.7;
    localparam integer CAL_LIMIT   = 128;

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    real        vth_mv = 0.0;
    logic       hit, cal_done, cal, comp;
    logic [4:0] trim;
    real        shp_mv;

    pt_channel_model u_ch (.clk, .en, .mode (1'b0), .vbl_mv (0.0), .vth_mv, .hit, .cal_done, .cal, .trim, .comp, .shp_mv);

    always #(TCLK_NS / 2.0) clk = ~clk;

    initial begin
        string  in_path, out_path;
        integer fd_in, fd_out, cycles, n;
        real    offset_mv;

        if (!$value$plusargs("offsets=%s", in_path)) $fatal(1, "tb_offset_record: no +offsets=FILE");
        if (!$value$plusargs("out=%s", out_path))    $fatal(1, "tb_offset_record: no +out=FILE");
        fd_in = $fopen(in_path, "r");
        if (fd_in == 0) $fatal(1, "tb_offset_record: cannot open %s", in_path);
        fd_out = $fopen(out_path, "w");
        if (fd_out == 0) $fatal(1, "tb_offset_record: cannot write %s", out_path);

        // Threshold at 1 fC; reset by the first clock edges
        #1 vth_mv = u_ch.gain_mv_fc;
        repeat (2) @(posedge clk);

        n = 0;
        while ($fscanf(fd_in, "%f", offset_mv) == 1) begin
            u_ch.set_offset(offset_mv);
            @(negedge clk);
            #(EN_PHASE_NS) en = 1'b1;
            cycles = 0;
            while (cal_done !== 1'b1 && cycles < CAL_LIMIT) begin
                @(posedge clk);
                #2 cycles += 1;
            end
            if (cal_done !== 1'b1) cycles = -1;
            $fdisplay(fd_out, "%.6f %0d %0d", offset_mv, trim, cycles);
            n += 1;

            @(negedge clk);
            #5.3 en = 1'b0;
            repeat (3) @(posedge clk);
        end
        if (!$feof(fd_in)) $fatal(1, "tb_offset_record: %s: not a number after %0d offsets", in_path, n);
        $fclose(fd_in);
        $fclose(fd_out);
        $display("tb_offset_record: %0d calibrations", n);
        $finish;
    end

endmodule
