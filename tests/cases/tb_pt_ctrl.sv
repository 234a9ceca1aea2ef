// Self-checking Icarus bench of rtl/pt_ctrl.sv around a behavioural
// discriminator: trip point = offset + (code - 16) * 2 mV, half a step lower
// while CAL = 1, decided on the CLK rise and held until the next one.
// For 30 ns after a TRIM change the model decides wrongly, so a controller
// that counts a decision taken before the trim has settled is caught; with
// `flip` on, every third decision is inverted as well, which only a true
// majority of three rejects.
// Prints one "FAIL: ..." line per failed check and ends with
// "tb_pt_ctrl: N checks, M failures" and PASS or FAIL.

`timescale 1ns/1ps

module tb_pt_ctrl;

    localparam real TCLK   = 25.0;   // 40 MHz
    localparam real STEP   = 2.0;    // mV per trim code at INP
    localparam real SETTLE = 30.0;   // ns of wrong decisions after a TRIM change
    localparam real TDEC   = 1.0;    // ns from CK rise to DOUT

    logic       clk = 1'b0;
    logic       en = 1'b0;           // no reset edge at time 0: the first clock edge must clear
    logic       comp = 1'b0;
    logic       hit, cal_done, cal;
    logic [4:0] trim;

    pt_ctrl dut (.clk, .en, .comp, .hit, .cal_done, .cal, .trim);

    always #(TCLK / 2) clk = ~clk;

    // ---- behavioural discriminator -------------------------------------
    real    offset_mv = 0.0;         // trip point at code 16, CAL off
    real    vin_mv    = -5.0;        // INP - VTH while CAL = 0
    bit     flip      = 0;
    real    t_trim    = -1.0e9;
    integer n_dec     = 0;

    always @(trim) t_trim = $realtime;

    function automatic real trip_mv(input logic [4:0] code, input logic c);
        trip_mv = offset_mv + (real'(code) - 16.0) * STEP - (c ? STEP / 2.0 : 0.0);
    endfunction

    always @(posedge clk) begin : latch
        logic d;
        real  v;
        v = cal ? 0.0 : vin_mv;
        d = (v > trip_mv(trim, cal));
        if ($realtime - t_trim < SETTLE) d = ~d;
        n_dec = n_dec + 1;
        if (flip && (n_dec % 3 == 0)) d = ~d;
        comp <= #(TDEC) d;
    end

    // ---- checks ---------------------------------------------------------
    integer checks = 0, failures = 0;

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL: %s (t = %0.1f ns)", what, $realtime);
        end
    endtask

    // Invariant 1: no hit while calibration is not done, at any instant.
    always @(hit or cal_done) begin
        #0;
        if (hit === 1'b1 && cal_done !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL: HIT high while CAL_DONE low (t = %0.1f ns)", $realtime);
        end
    end

    function automatic integer nearest_code(input real os);
        real best, e;
        integer c;
        nearest_code = 0;
        best = 1.0e9;
        for (c = 0; c < 32; c = c + 1) begin
            e = os + (real'(c) - 16.0) * STEP;
            if (e < 0.0) e = -e;
            if (e < best) begin
                best = e;
                nearest_code = c;
            end
        end
    endfunction

    task automatic check_reset_state(input string where);
        check(hit === 1'b0 && cal_done === 1'b0 && cal === 1'b0 && trim === 5'd16,
              $sformatf("reset state %s: hit %b cal_done %b cal %b trim %0d",
                        where, hit, cal_done, cal, trim));
    endtask

    // Raise EN off the clock grid, wait for CAL_DONE, check the sequence
    // and the code reached.
    task automatic calibrate(input real os, input bit fl);
        integer cyc, c_cal, c_calo, c_done;
        integer want;
        offset_mv = os;
        flip = fl;
        vin_mv = 20.0;               // a large input all through calibration:
                                     // CAL must hide it, HIT must stay 0
        @(negedge clk);
        #3.7 en = 1'b1;
        cyc = 0; c_cal = -1; c_calo = -1; c_done = -1;
        while (c_done < 0 && cyc < 200) begin
            @(posedge clk);
            #2;
            cyc = cyc + 1;
            if (c_cal  < 0 && cal === 1'b1)                   c_cal  = cyc;
            if (c_calo < 0 && c_cal > 0 && cal === 1'b0)       c_calo = cyc;
            if (cal_done === 1'b1)                            c_done = cyc;
        end
        want = nearest_code(os);
        check(c_done > 0 && c_done <= 128,
              $sformatf("CAL_DONE after %0d cycles (offset %0.2f mV)", c_done, os));
        // CAL: 8 cycles of settling on VCAL, then 5 bits of 5 cycles.
        check(c_calo - c_cal == 33, $sformatf("CAL high %0d cycles", c_calo - c_cal));
        check(c_done - c_calo == 4, $sformatf("CAL_DONE %0d cycles after CAL falls", c_done - c_calo));
        check(trim == want,
              $sformatf("offset %0.2f mV flip %0d: code %0d, nearest %0d (trip %0.2f mV)",
                        os, fl, trim, want, trip_mv(trim, 1'b0)));
        $display("offset %7.2f mV  flip %0d  code %2d  trip %6.2f mV  cal_done after %0d cycles",
                 os, fl, trim, trip_mv(trim, 1'b0), c_done);
    endtask

    // After calibration: 8 frames of 8 cycles, a 4-cycle pulse in some.
    task automatic frames();
        integer f, k, n;
        bit pattern [8] = '{1, 1, 0, 0, 1, 0, 1, 0};
        flip = 0;
        for (f = 0; f < 8; f = f + 1) begin
            n = 0;
            for (k = 0; k < 8; k = k + 1) begin
                @(negedge clk);
                vin_mv = (pattern[f] && k < 4) ? 10.0 : -5.0;
                if (hit === 1'b1) n = n + 1;
            end
            check((n > 0) == pattern[f],
                  $sformatf("frame %0d: %0d hit cycles, expected %0s", f, n, pattern[f] ? "a hit" : "none"));
        end
    endtask

    task automatic disable_en();
        @(negedge clk);
        #5.3 en = 1'b0;
        #0.1 check_reset_state("at once after EN falls");
    endtask

    real offsets [10] = '{0.4, -0.6, 3.3, -3.3, 8.6, -17.3, 23.9, -29.5, 40.0, -40.0};
    integer i, a;
    integer aborts [4] = '{3, 12, 25, 37};

    initial begin
        // Reset test: EN low from time 0 without an edge; the first clock
        // edges must clear every register (no unknown output).
        @(posedge clk); #1;
        @(negedge clk); #1;
        // (XOR reduction is x when any bit is x or z; Icarus 13 evaluates
        // $isunknown wrongly as a task argument.)
        check((^{hit, cal_done, cal, trim}) !== 1'bx,
              $sformatf("unknown output after the first clock edges with EN low: %b",
                        {hit, cal_done, cal, trim}));
        check_reset_state("after the first clock edges");

        // SAR lands on the nearest code for offsets of both signs.
        for (i = 0; i < 10; i = i + 1) begin
            calibrate(offsets[i], 1'b0);
            disable_en();
            calibrate(offsets[i], 1'b1);
            disable_en();
        end

        // Hits after calibration, none while it runs.
        calibrate(-7.1, 1'b1);
        frames();
        disable_en();

        // EN abort at several points, then a full calibration again.
        for (a = 0; a < 4; a = a + 1) begin
            offset_mv = 11.1;
            vin_mv = 20.0;
            @(negedge clk);
            #3.7 en = 1'b1;
            repeat (aborts[a]) @(posedge clk);
            check(cal_done === 1'b0, $sformatf("CAL_DONE already high %0d cycles after EN", aborts[a]));
            disable_en();
            repeat (3) @(posedge clk);
            check_reset_state($sformatf("3 cycles after abort at cycle %0d", aborts[a]));
            calibrate(11.1, 1'b0);
            disable_en();
        end

        $display("tb_pt_ctrl: %0d checks, %0d failures", checks, failures);
        if (failures == 0) $display("PASS");
        else               $display("FAIL");
        $finish;
    end

    // Guard: a hung sequence must end the run, as a failure.
    initial begin
        #2ms;
        $display("FAIL: time-out");
        $finish;
    end

endmodule
