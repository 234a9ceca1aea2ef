// ==========================================================================
// tb_model_figures.sv   pulses, trim curve and noise of the channel model
// ==========================================================================

`timescale 1ns/1ps

module tb_model_figures;

    // ---- plusargs ----
    // +charges=Q1,Q2,...   pulse charges in fC, one record model_pulse_NN.dat
    //                      each, listed in model_charges.dat
    // +trim                trip point of every code, model_trip_codeNN.dat
    // +noise_samples=N     N noise samples, model_noise.dat

    localparam real T_FIRST_NS  = 10000.0;   // first charge
    localparam real T_APART_NS  = 100000.0;  // between charges, the tail long gone
    localparam real T_BEFORE_NS = 500.0;     // record before a charge (baseline)
    localparam real T_AFTER_NS  = 2500.0;    // record after a charge
    localparam real T_NOISE_NS  = 1000.0;    // between noise samples, 4 peaking times or more
    localparam real PROBE_MV    = 100.0;     // trip point search bracket, +-
    localparam int  PROBES      = 26;

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    real        vth_mv = 0.0;
    logic       hit, cal_done, cal, comp;
    logic [4:0] trim;
    real        shp_mv;

    pt_channel_model dut (
        .clk      (clk),
        .en       (en),
        .mode     (1'b0),
        .vbl_mv   (0.0),
        .vth_mv   (vth_mv),
        .hit      (hit),
        .cal_done (cal_done),
        .cal      (cal),
        .trim     (trim),
        .comp     (comp),
        .shp_mv   (shp_mv)
    );

    // ---- charge list ----
    real charges [$];

    function automatic int parse_charges(input string text);
        int  start = 0;
        real q;
        for (int k = 0; k <= text.len(); k++) begin
            if (k == text.len() || text.substr(k, k) == ",") begin
                if (k == start) return 0;
                if ($sscanf(text.substr(start, k - 1), "%f", q) != 1 || q <= 0.0) return 0;
                charges.push_back(q);
                start = k + 1;
            end
        end
        return charges.size();
    endfunction

    // ---- one charge, sampled every nanosecond ----
    task automatic record_pulse(input int index, input real q_fc, input real t_charge_ns);
        string name;
        integer fd;
        name = $sformatf("model_pulse_%02d.dat", index);
        fd = $fopen(name, "w");
        if (fd == 0) $fatal(1, "tb_model_figures: cannot write %s", name);
        #(t_charge_ns - T_BEFORE_NS - $realtime);
        while ($realtime < t_charge_ns + T_AFTER_NS) begin
            if ($realtime == t_charge_ns) dut.charge(q_fc);
            dut.u_frontend.evaluate();
            $fdisplay(fd, "%.3f %.9e", $realtime, dut.shp_mv);
            #1;
        end
        $fclose(fd);
    endtask

    // ---- one latch decision at INP - VTH = x ----
    task automatic decide_at(input real x_mv, output logic decision);
        vth_mv = -x_mv;
        #5  clk = 1'b1;
        #15 decision = comp;
        clk = 1'b0;
        #5;
    endtask

    // ---- trip point of one code by bisection ----
    // The code is forced on the discriminator's input, under the
    // controller, which holds code 16 while EN is low.
    logic [4:0] trial_code;

    task automatic search_code(input int code);
        string  name;
        integer fd;
        real    lo, hi, mid;
        logic   d;
        name = $sformatf("model_trip_code%02d.dat", code);
        fd = $fopen(name, "w");
        if (fd == 0) $fatal(1, "tb_model_figures: cannot write %s", name);
        trial_code = code[4:0];
        force dut.u_disc.trim = trial_code;
        lo = -PROBE_MV;
        hi = PROBE_MV;
        decide_at(lo, d);
        $fdisplay(fd, "%.12e %0d", lo * 1e-3, d);
        decide_at(hi, d);
        $fdisplay(fd, "%.12e %0d", hi * 1e-3, d);
        for (int k = 0; k < PROBES; k++) begin
            mid = 0.5 * (lo + hi);
            decide_at(mid, d);
            $fdisplay(fd, "%.12e %0d", mid * 1e-3, d);
            if (d) hi = mid;
            else   lo = mid;
        end
        release dut.u_disc.trim;
        $fclose(fd);
    endtask

    // ---- noise at the shaper output, no charge ----
    task automatic record_noise(input int samples);
        integer fd;
        fd = $fopen("model_noise.dat", "w");
        if (fd == 0) $fatal(1, "tb_model_figures: cannot write model_noise.dat");
        for (int k = 0; k < samples; k++) begin
            #(T_NOISE_NS);
            dut.u_frontend.evaluate();
            $fdisplay(fd, "%.3f %.9e", $realtime, dut.shp_mv);
        end
        $fclose(fd);
    endtask

    // ---- sequence ----
    initial begin
        string  text;
        real    enc_e;
        int     samples;
        integer fd;
        logic   d;

        // The model reads its parameter file at time 0.
        #1;
        if (dut.u_disc.t_dec_ns >= 15.0)
            $fatal(1, "tb_model_figures: t_dec_ns %g leaves no time to read a decision", dut.u_disc.t_dec_ns);
        if (!$value$plusargs("charges=%s", text)) text = "";
        if (text != "" && parse_charges(text) == 0)
            $fatal(1, "tb_model_figures: bad +charges=%s", text);
        if (!$value$plusargs("noise_samples=%d", samples)) samples = 0;

        // Pulses and trip points are taken without noise.
        enc_e = dut.enc_e;
        dut.enc_e = 0.0;
        if (charges.size() > 0) begin
            fd = $fopen("model_charges.dat", "w");
            if (fd == 0) $fatal(1, "tb_model_figures: cannot write model_charges.dat");
            foreach (charges[k])
                $fdisplay(fd, "%0d %.3f %.9g", k, T_FIRST_NS + k * T_APART_NS, charges[k]);
            $fclose(fd);
        end
        foreach (charges[k])
            record_pulse(k, charges[k], T_FIRST_NS + k * T_APART_NS);
        // The controller's registers are unknown until a clock edge with EN
        // low clears them, and CAL unknown would decide on a zero input.
        if ($test$plusargs("trim")) begin
            repeat (2) decide_at(0.0, d);
            for (int code = 0; code < 32; code++) search_code(code);
        end

        dut.enc_e = enc_e;
        if (samples > 0) record_noise(samples);
        $finish;
    end

endmodule
