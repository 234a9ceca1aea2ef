// ==========================================================================
// tb_calibration_record.sv   calibration with a pulse at every cycle
// ==========================================================================

`timescale 1ns/1ps

module tb_calibration_record;

    // ---- plusargs ----
    // +model_params=FILE   parameters of the corner
    // +offset_mv=X         discriminator offset
    // +out=FILE            one line a calibration:
    //                      charge_fc cycle lead_ns cal code quiet hits_before hits_after
    //   cycle        arrival, in clock periods after EN
    //   lead_ns      arrival before CAL_DONE
    //   cal          CAL at the arrival
    //   hits_before  HIT rises from EN to CAL_DONE, CAL_DONE's own edge included
    //   hits_after   HIT rises in the 3 us after CAL_DONE

    localparam real    TCLK_NS     = 25.0;
    localparam real    EN_PHASE_NS = 3.7;
    localparam real    AFTER_NS    = 3000.0;
    localparam integer CAL_LIMIT   = 128;

    real charges [0:1] = '{10.0, 2.0};

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    real        vth_mv = 0.0;
    logic       hit, cal_done, cal, comp;
    logic [4:0] trim;
    real        shp_mv;

    pt_channel_model u_ch (.clk, .en, .mode (1'b0), .vbl_mv (0.0), .vth_mv, .hit, .cal_done, .cal, .trim, .comp, .shp_mv);

    always #(TCLK_NS / 2.0) clk = ~clk;

    integer hit_rises = 0;
    real    t_cal_done = 0.0;

    always @(posedge hit)      hit_rises += 1;
    always @(posedge cal_done) t_cal_done = $realtime;

    // EN rise, then CAL_DONE; false when it never rose
    task automatic calibrate(output real t_en, output bit done);
        integer cycles;
        @(negedge clk);
        #(EN_PHASE_NS) en = 1'b1;
        t_en = $realtime;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < CAL_LIMIT) begin
            @(posedge clk);
            #1 cycles += 1;
        end
        done = (cal_done === 1'b1);
    endtask

    task automatic disable_en();
        @(negedge clk);
        #5.3 en = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    initial begin
        string  out_path;
        integer fd, quiet, n_cycles, h0, h_before, h_after, code;
        real    offset_mv, t_en, t_charge, latency;
        bit     done;
        logic   cal_at_charge;

        if (!$value$plusargs("offset_mv=%f", offset_mv)) $fatal(1, "tb_calibration_record: no +offset_mv=X");
        if (!$value$plusargs("out=%s", out_path))        $fatal(1, "tb_calibration_record: no +out=FILE");
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "tb_calibration_record: cannot write %s", out_path);

        // Threshold at 1 fC; reset by the first clock edges
        #1 vth_mv = u_ch.gain_mv_fc;
        u_ch.set_offset(offset_mv);
        repeat (2) @(posedge clk);

        // ---- quiet calibration ----
        calibrate(t_en, done);
        if (!done) $fatal(1, "tb_calibration_record: no CAL_DONE in the quiet calibration");
        quiet    = trim;
        latency  = t_cal_done - t_en;
        n_cycles = $rtoi(latency / TCLK_NS) + 1;
        disable_en();

        // ---- a pulse at every cycle from EN to CAL_DONE ----
        foreach (charges[k]) begin
            for (int c = 0; c < n_cycles; c++) begin
                h0 = hit_rises;
                fork
                    begin
                        @(posedge en);
                        #(real'(c) * TCLK_NS);
                        cal_at_charge = cal;
                        u_ch.charge(charges[k]);
                        t_charge = $realtime;
                    end
                join_none
                calibrate(t_en, done);
                code     = done ? trim : -1;
                h_before = hit_rises - h0;
                #(AFTER_NS);
                h_after  = hit_rises - h0 - h_before;
                $fdisplay(fd, "%.1f %0d %.1f %b %0d %0d %0d %0d", charges[k], c,
                          done ? t_cal_done - t_charge : -1.0, cal_at_charge, code, quiet, h_before, h_after);
                disable_en();
            end
        end
        $fclose(fd);
        $display("tb_calibration_record: quiet code %0d, %0d arrival cycles", quiet, n_cycles);
        $finish;
    end

endmodule
