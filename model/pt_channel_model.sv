// ==========================================================================
// pt_channel_model.sv   whole channel, real-number model around pt_ctrl
// ==========================================================================

`timescale 1ns/1ps

module pt_channel_model (
    input  logic       clk,
    input  logic       en,
    input  logic       mode,       // 0: specification's channel, 1: matrix
    input  real        vbl_mv,     // baseline reference of the chip, mode 1
    input  real        vth_mv,     // threshold above nominal VREF (mode 0) or VBL (mode 1)
    output logic       hit,
    output logic       cal_done,
    output logic       cal,
    output logic [4:0] trim,
    output logic       comp,
    output real        shp_mv
);

    // ---- parameters of the corner ----
    // The fitted baseline is the nominal resting level, taken as VREF.
    real gain_mv_fc, peaking_ns, baseline_mv, enc_e;

    // ---- resting levels of one channel ----
    // Offsets of one mismatch draw, all zero for the nominal channel
    real vref_offset_mv     = 0.0;   // VREF - nominal VREF
    real shp_vcal_offset_mv = 0.0;   // resting shaper output - VCAL, mode 0
    real base_offset_mv     = 0.0;   // resting shaper output - VBL, mode 1

    real vref_mv, rest_mv, reference_mv;

    assign vref_mv      = baseline_mv + vref_offset_mv;
    assign rest_mv      = mode ? vbl_mv + base_offset_mv : vref_mv + shp_vcal_offset_mv;
    assign reference_mv = mode ? vbl_mv : baseline_mv;

    pt_frontend_model u_frontend (
        .gain_mv_fc  (gain_mv_fc),
        .peaking_ns  (peaking_ns),
        .baseline_mv (rest_mv),
        .enc_e       (enc_e),
        .shp_mv      (shp_mv)
    );

    pt_disc_model u_disc (
        .shp_mv (shp_mv),
        .vth_mv (reference_mv + vth_mv),
        .vbl_mv (vbl_mv),
        .mode   (mode),
        .cal    (cal),
        .trim   (trim),
        .comp   (comp)
    );

    pt_ctrl u_ctrl (
        .clk      (clk),
        .en       (en),
        .comp     (comp),
        .hit      (hit),
        .cal_done (cal_done),
        .cal      (cal),
        .trim     (trim)
    );

    // ---- clock rise: shaper value, then the latch decision ----
    always @(posedge clk) begin
        u_frontend.evaluate();
        u_disc.decide();
    end

    task automatic charge(input real q_fc);
        u_frontend.inject(q_fc);
    endtask

    task automatic set_offset(input real mv);
        u_disc.offset_mv = mv;
    endtask

    task automatic set_levels(input real vref_offset, input real shp_vcal_offset, input real base_offset);
        vref_offset_mv     = vref_offset;
        shp_vcal_offset_mv = shp_vcal_offset;
        base_offset_mv     = base_offset;
    endtask

    // ---- parameter file (+model_params=FILE) ----
    // One "key value" a line, "trip_mv CODE value" for each of the 32
    // codes, "#" to the end of a line is a comment. A missing, unknown or
    // unparsed entry stops the run.
    initial begin
        string  path, key, rest;
        integer fd, n, code, seen;
        real    value;
        bit     got [0:31];

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "pt_channel_model: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "pt_channel_model: cannot open %s", path);

        seen = 0;
        foreach (got[c]) got[c] = 1'b0;
        while ($fscanf(fd, "%s", key) == 1) begin
            if (key.substr(0, 0) == "#") begin
                n = $fgets(rest, fd);
            end else if (key == "trip_mv") begin
                n = $fscanf(fd, "%d %f", code, value);
                if (n != 2 || code < 0 || code > 31) $fatal(1, "pt_channel_model: bad trip_mv line in %s", path);
                u_disc.trip_mv[code] = value;
                got[code] = 1'b1;
            end else begin
                n = $fscanf(fd, "%f", value);
                if (n != 1) $fatal(1, "pt_channel_model: no value for %s in %s", key, path);
                // (Icarus 13 cannot take a string in a case statement.)
                if      (key == "gain_mv_fc")  begin gain_mv_fc       = value; seen |= 1;  end
                else if (key == "peaking_ns")  begin peaking_ns       = value; seen |= 2;  end
                else if (key == "baseline_mv") begin baseline_mv      = value; seen |= 4;  end
                else if (key == "enc_e")       begin enc_e            = value; seen |= 8;  end
                else if (key == "t_dec_ns")    begin u_disc.t_dec_ns  = value; seen |= 16; end
                else $fatal(1, "pt_channel_model: unknown key %s in %s", key, path);
            end
        end
        $fclose(fd);
        if (seen != 31) $fatal(1, "pt_channel_model: %s lacks a parameter (mask %0d of 31)", path, seen);
        foreach (got[c]) if (!got[c]) $fatal(1, "pt_channel_model: %s lacks trip_mv %0d", path, c);
    end

endmodule
