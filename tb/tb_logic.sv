// ==========================================================================
// tb_logic.sv   self-checking bench of pt_ctrl in the channel model
// ==========================================================================

`timescale 1ns/1ps

module tb_logic;

    // ---- timing and stimulus ----------------------------------------------
    localparam real    TCLK_NS      = 25.0;     // 40 MHz
    localparam real    EN_PHASE_NS  = 3.7;      // EN edges off the clock grid
    localparam real    FRAME_NS     = 1000.0;
    localparam real    SETTLE_NS    = 30.0;     // decisions this soon after a TRIM change are made wrong
    localparam integer CAL_LIMIT    = 128;      // cycles from EN to CAL_DONE
    localparam integer EMPTY_CYCLES = 40000;    // 1 ms without charge
    localparam real    Q_HIT_FC     = 2.0;
    localparam real    Q_LARGE_FC   = 10.0;
    localparam real    E_CHARGE_FC  = 1.602176634e-4;

    localparam integer N_OFFSETS = 16;
    real offsets [0:N_OFFSETS-1] = '{-40.0, -31.0, -27.4, -23.9, -17.3, -8.6, -3.3, -0.6,
                                       0.4,   3.3,   8.6,  17.3,  23.9, 27.4, 31.0, 40.0};

    logic       clk = 1'b0;
    logic       en  = 1'b0;          // no edge at time 0: the first clock rise must clear
    real        vth_mv = 0.0;
    logic       hit, cal_done, cal, comp;
    logic [4:0] trim;
    real        shp_mv;

    pt_channel_model u_ch (.clk, .en, .mode (1'b0), .vbl_mv (0.0), .vth_mv, .hit, .cal_done, .cal, .trim, .comp, .shp_mv);

    always #(TCLK_NS / 2.0) clk = ~clk;

    // ---- checks -----------------------------------------------------------
    integer checks = 0, failures = 0;

    task automatic check(input bit ok, input string what);
        checks += 1;
        if (!ok) begin
            failures += 1;
            $display("FAIL: %s (t = %0.1f ns)", what, $realtime);
        end
    endtask

    task automatic check_reset_state(input string where);
        check(hit === 1'b0 && cal_done === 1'b0 && cal === 1'b0 && trim === 5'd16,
              $sformatf("reset state %s: hit %b cal_done %b cal %b trim %b",
                        where, hit, cal_done, cal, trim));
    endtask

    // ---- monitors ---------------------------------------------------------
    // Counters only: the sequence below compares them before and after each
    // step and reports there.
    integer hits_cal = 0, hits_early = 0, hit_rises = 0, unknown_events = 0;
    bit     watch_unknown = 1'b0;
    real    t_cal_done = 0.0;

    always @(hit or cal or cal_done) begin
        #0;
        if (hit === 1'b1 && cal === 1'b1)       hits_cal   += 1;
        if (hit === 1'b1 && cal_done !== 1'b1)  hits_early += 1;
    end

    always @(posedge hit) hit_rises += 1;

    always @(posedge cal_done) t_cal_done = $realtime;

    // (XOR reduction is x when any bit is x or z; Icarus 13 evaluates
    // $isunknown wrongly as a task argument.)
    always @(hit or cal_done or cal or trim)
        if (watch_unknown && (^{hit, cal_done, cal, trim}) === 1'bx) unknown_events += 1;

    // ---- decision disturber -----------------------------------------------
    // A decision is made wrong by moving the discriminator offset far to the
    // other side for one clock rise. With CAL on the input is zero, so the
    // right decision is known half a cycle ahead. Majority: every third
    // decision, which puts one wrong decision among the three counted ones of
    // every bit, at a rotating place. Settling: every decision up to 30 ns
    // after a TRIM change, as from a DAC that settles slowly.
    real    offset_mv     = 0.0;
    bit     flip_majority = 1'b0;
    bit     flip_settle   = 1'b0;
    integer n_dec         = 0;
    real    t_trim        = -1.0e9;

    always @(trim) t_trim = $realtime;

    task automatic set_offset(input real mv);
        offset_mv = mv;
        u_ch.set_offset(mv);
    endtask

    always @(negedge clk) begin : disturber
        bit wrong, right;
        if (cal === 1'b1 && (flip_majority || flip_settle)) begin
            n_dec += 1;
            wrong = (flip_majority && n_dec % 3 == 0)
                 || (flip_settle && $realtime + TCLK_NS / 2.0 - t_trim < SETTLE_NS);
            if (wrong) begin
                right = u_ch.u_disc.trip_point_mv(trim, 1'b1) < 0.0;
                u_ch.set_offset(right ? 1.0e3 : -1.0e3);
                @(posedge clk);
                #1 u_ch.set_offset(offset_mv);
            end
        end
    end

    // ---- code nearest to the offset ---------------------------------------
    function automatic integer ideal_code(input real os);
        real best, e;
        ideal_code = 0;
        best = 1.0e9;
        for (int c = 0; c < 32; c++) begin
            e = u_ch.u_disc.trip_mv[c] + os;
            if (e < 0.0) e = -e;
            if (e < best) begin
                best = e;
                ideal_code = c;
            end
        end
    endfunction

    // ---- EN ---------------------------------------------------------------
    real t_en_last = 0.0;

    task automatic raise_en(output real t_en);
        @(negedge clk);
        #(EN_PHASE_NS) en = 1'b1;
        t_en      = $realtime;
        t_en_last = t_en;
    endtask

    task automatic drop_en(input string where);
        @(negedge clk);
        #5.3 en = 1'b0;
        #0.1 check_reset_state($sformatf("at once after EN falls, %s", where));
        repeat (3) @(posedge clk);
    endtask

    // ---- one calibration --------------------------------------------------
    // Follows a calibration from the EN rise at t_en to CAL_DONE. q_fc > 0
    // puts that charge on the detector at several points of the sequence.
    // ref_code >= 0 is the code that a quiet calibration found.
    task automatic follow(input real t_en, input real q_fc, input integer ref_code,
                          input string what, output integer code);
        integer cyc, c_cal, c_cal_off, c_done, h_cal, h_early, want;
        h_cal   = hits_cal;
        h_early = hits_early;
        cyc = 0; c_cal = -1; c_cal_off = -1; c_done = -1;
        while (c_done < 0 && cyc < 2 * CAL_LIMIT) begin
            @(posedge clk);
            #2;
            cyc += 1;
            if (c_cal < 0 && cal === 1'b1)                   c_cal     = cyc;
            if (c_cal_off < 0 && c_cal > 0 && cal === 1'b0)   c_cal_off = cyc;
            if (cal_done === 1'b1)                           c_done    = cyc;
            if (q_fc > 0.0 && (cyc == 2 || cyc % 7 == 3)) begin
                #(real'(cyc % 5) * 4.1) u_ch.charge(q_fc);
            end
        end
        code = trim;
        want = ideal_code(offset_mv);

        check(c_done > 0 && c_done <= CAL_LIMIT,
              $sformatf("%s: CAL_DONE %0d cycles after EN", what, c_done));
        check(c_cal > 0 && c_cal_off - c_cal == 33,
              $sformatf("%s: CAL high for %0d cycles, expected 33", what, c_cal_off - c_cal));
        check(c_done - c_cal_off == 4,
              $sformatf("%s: CAL_DONE %0d cycles after CAL falls, expected 4", what, c_done - c_cal_off));
        check(hits_cal == h_cal,
              $sformatf("%s: HIT while CAL was high (%0d times)", what, hits_cal - h_cal));
        check(hits_early == h_early,
              $sformatf("%s: HIT while CAL_DONE was low (%0d times)", what, hits_early - h_early));
        check(code >= want - 1 && code <= want + 1,
              $sformatf("%s: offset %0.2f mV gives code %0d, nearest %0d", what, offset_mv, code, want));
        if (ref_code >= 0)
            check(code == ref_code,
                  $sformatf("%s: offset %0.2f mV gives code %0d, quiet calibration %0d",
                            what, offset_mv, code, ref_code));
    endtask

    task automatic calibrate(input real os, input bit majority, input bit settle, input real q_fc,
                             input integer ref_code, input string what, output integer code);
        real t_en;
        set_offset(os);
        n_dec         = 0;
        flip_majority = majority;
        flip_settle   = settle;
        raise_en(t_en);
        follow(t_en, q_fc, ref_code, what, code);
        flip_majority = 1'b0;
        flip_settle   = 1'b0;
    endtask

    // ---- EN glitches ------------------------------------------------------
    // Low: EN falls for width_ns at `phase` ns after a clock fall; the reset
    // must be immediate and a full calibration must follow.
    task automatic glitch_low(input real phase, input real width_ns, input integer ref_code,
                              input string what);
        integer code, u0;
        real    t_en;
        u0 = unknown_events;
        @(negedge clk);
        #(phase) en = 1'b0;
        #(width_ns / 2.0) check_reset_state($sformatf("during %s", what));
        #(width_ns / 2.0) en = 1'b1;
        t_en = $realtime;
        follow(t_en, 0.0, ref_code, $sformatf("recalibration after %s", what), code);
        check(unknown_events == u0, $sformatf("unknown output around %s", what));
        drop_en(what);
    endtask

    // High: EN rises for width_ns while the controller is in reset; no
    // calibration may start.
    task automatic glitch_high(input real phase, input real width_ns, input string what);
        integer bad, u0;
        u0  = unknown_events;
        bad = 0;
        @(negedge clk);
        #(phase) en = 1'b1;
        #(width_ns) en = 1'b0;
        repeat (20) begin
            @(posedge clk);
            #2;
            if (!(hit === 1'b0 && cal_done === 1'b0 && cal === 1'b0 && trim === 5'd16)) bad += 1;
        end
        check(bad == 0, $sformatf("%s: outputs left reset in %0d of 20 cycles", what, bad));
        check(unknown_events == u0, $sformatf("unknown output around %s", what));
    endtask

    // ---- sequence ---------------------------------------------------------
    integer quiet [0:N_OFFSETS-1];
    integer aborts [0:5] = '{5, 14, 19, 26, 33, 37};
    real    leads  [0:2] = '{400.0, 150.0, 700.0};
    bit     pattern [0:15] = '{1, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 1, 0, 1, 1};

    initial begin
        integer code, ref_code, h0, n;
        real    t_en, latency, t_charge, t0, sum2, sigma_mv, rms_mv;

        // Threshold at 1 fC, from the parameter file
        #1 vth_mv = u_ch.gain_mv_fc;

        // ---- reset by the first clock edges, EN low ----
        @(posedge clk); #1;
        @(negedge clk); #1;
        check((^{hit, cal_done, cal, trim}) !== 1'bx,
              $sformatf("unknown output after the first clock edges with EN low: %b",
                        {hit, cal_done, cal, trim}));
        check_reset_state("after the first clock edges");
        watch_unknown = 1'b1;

        // ---- code over the trim range, disturbed decisions, charges ----
        for (int i = 0; i < N_OFFSETS; i++) begin
            calibrate(offsets[i], 1'b0, 1'b0, 0.0, -1, "quiet", quiet[i]);
            $display("offset %7.2f mV  code %2d  nearest %2d  trip %6.2f mV",
                     offsets[i], quiet[i], ideal_code(offsets[i]),
                     u_ch.u_disc.trip_mv[quiet[i]] + offsets[i]);
            drop_en("quiet");
            calibrate(offsets[i], 1'b1, 1'b0, 0.0, quiet[i], "every third decision wrong", code);
            drop_en("every third decision wrong");
            calibrate(offsets[i], 1'b0, 1'b1, 0.0, quiet[i], "decisions before the trim settles wrong", code);
            drop_en("decisions before the trim settles wrong");
            calibrate(offsets[i], 1'b0, 1'b0, Q_LARGE_FC, quiet[i], "10 fC charges during calibration", code);
            drop_en("10 fC charges during calibration");
        end

        // ---- frames: a hit for every 2 fC pulse ----
        calibrate(-7.1, 1'b0, 1'b0, 0.0, -1, "before frames", code);
        #(2.0 * FRAME_NS);
        for (int f = 0; f < 16; f++) begin
            t0 = $realtime;
            h0 = hit_rises;
            if (pattern[f]) begin
                #100 u_ch.charge(Q_HIT_FC);
            end
            #(t0 + FRAME_NS - $realtime);
            n = hit_rises - h0;
            check((n > 0) == pattern[f],
                  $sformatf("frame %0d: %0d HIT rises, expected %0s", f, n, pattern[f] ? "one or more" : "none"));
        end

        // ---- zero charge, noise on ----
        #(2.0 * FRAME_NS);
        h0   = hit_rises;
        sum2 = 0.0;
        repeat (EMPTY_CYCLES) begin
            @(posedge clk);
            #1 sum2 += (shp_mv - u_ch.baseline_mv) ** 2;
        end
        rms_mv   = $sqrt(sum2 / EMPTY_CYCLES);
        sigma_mv = u_ch.enc_e * E_CHARGE_FC * u_ch.gain_mv_fc;
        check(hit_rises == h0,
              $sformatf("%0d HIT rises in %0d empty cycles at a 1 fC threshold", hit_rises - h0, EMPTY_CYCLES));
        check(rms_mv > 0.7 * sigma_mv && rms_mv < 1.3 * sigma_mv,
              $sformatf("shaper noise %0.3f mV rms in the empty cycles, the model's ENC gives %0.3f mV",
                        rms_mv, sigma_mv));
        drop_en("after the empty cycles");

        // ---- EN dropped and raised during a calibration ----
        calibrate(11.1, 1'b0, 1'b0, 0.0, -1, "before aborts", ref_code);
        drop_en("before aborts");
        foreach (aborts[a]) begin
            set_offset(11.1);
            raise_en(t_en);
            repeat (aborts[a]) @(posedge clk);
            check(cal_done === 1'b0, $sformatf("CAL_DONE already high %0d cycles after EN", aborts[a]));
            drop_en($sformatf("abort at cycle %0d", aborts[a]));
            check_reset_state($sformatf("3 cycles after the abort at cycle %0d", aborts[a]));
            calibrate(11.1, 1'b0, 1'b0, 0.0, ref_code,
                      $sformatf("recalibration after the abort at cycle %0d", aborts[a]), code);
            drop_en("after an abort");
        end

        // ---- EN glitches shorter than a cycle ----
        calibrate(11.1, 1'b0, 1'b0, 0.0, ref_code, "before a low glitch after CAL_DONE", code);
        glitch_low(4.0, 6.0, ref_code, "a 6 ns low EN glitch after CAL_DONE");
        calibrate(11.1, 1'b0, 1'b0, 0.0, ref_code, "before a short low glitch", code);
        glitch_low(6.0, 0.5, ref_code, "a 0.5 ns low EN glitch after CAL_DONE");
        calibrate(11.1, 1'b0, 1'b0, 0.0, ref_code, "before a low glitch across a clock rise", code);
        glitch_low(9.5, 6.0, ref_code, "a 6 ns low EN glitch across a clock rise");
        raise_en(t_en);
        repeat (20) @(posedge clk);
        glitch_low(4.0, 6.0, ref_code, "a 6 ns low EN glitch during the search");

        glitch_high(4.0, 6.0, "a 6 ns high EN glitch between clock edges");
        glitch_high(9.5, 6.0, "a 6 ns high EN glitch across a clock rise");
        glitch_high(9.0, 8.0, "an 8 ns high EN glitch across a clock rise");
        glitch_high(12.2, 0.5, "a 0.5 ns high EN glitch across a clock rise");

        // ---- a pulse on the shaper when CAL_DONE rises (R14) ----
        calibrate(-4.3, 1'b0, 1'b0, 0.0, -1, "before R14", ref_code);
        latency = t_cal_done - t_en_last;
        drop_en("before R14");
        foreach (leads[k]) begin
            set_offset(-4.3);
            raise_en(t_en);
            fork
                begin
                    #(latency - leads[k]) u_ch.charge(Q_LARGE_FC);
                    t_charge = $realtime;
                end
            join_none
            follow(t_en, 0.0, ref_code, $sformatf("R14, 10 fC %0.0f ns before CAL_DONE", leads[k]), code);
            check(t_cal_done - t_charge > leads[k] - 1.0 && t_cal_done - t_charge < leads[k] + 1.0,
                  $sformatf("R14: 10 fC pulse %0.1f ns before CAL_DONE, %0.0f ns wanted",
                            t_cal_done - t_charge, leads[k]));
            h0 = hit_rises;
            #(3.0 * FRAME_NS);
            check(hit_rises == h0,
                  $sformatf("R14: %0d HIT rises after CAL_DONE from a 10 fC pulse %0.0f ns before it",
                            hit_rises - h0, leads[k]));
            h0 = hit_rises;
            u_ch.charge(Q_HIT_FC);
            #(FRAME_NS);
            check(hit_rises > h0,
                  $sformatf("R14: no HIT from a 2 fC pulse after the shaper settled (lead %0.0f ns)", leads[k]));
            drop_en("after R14");
        end

        check(unknown_events == 0, $sformatf("%0d unknown output events after the first reset", unknown_events));

        $display("tb_logic: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    // A hung sequence ends the run without its summary line.
    initial begin
        #20ms;
        $display("FAIL: time-out");
        $finish;
    end

endmodule
