// ==========================================================================
// pt_ctrl.sv   trim calibration controller and hit register
// ==========================================================================

`timescale 1ns/1ps

module pt_ctrl (
    input  logic       clk,
    input  logic       en,        // asynchronous; low = reset
    input  logic       comp,      // discriminator decision (DOUT)
    output logic       hit,       // registered decision, 0 while CAL_DONE = 0
    output logic       cal_done,
    output logic       cal,       // preamp inputs on VCAL, half-step cell on
    output logic [4:0] trim
);

    localparam logic [4:0] TRIM_MID = 5'b10000;  // reset code, mid-scale

    typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, RELEASE} state_t;
    // DONE is IDLE with cal_done = 1: the state register needs only four codes.

    logic       en_s1, en_s2;   // EN synchroniser
    logic       comp_q;         // decision captured on the CLK fall
    state_t     state;
    logic [2:0] cnt;            // SETTLE: 0..7; SEARCH: cycle in the bit 0..4; RELEASE: 0..3
    logic [2:0] bit_i;          // bit under trial, 4..0
    logic [1:0] ones;           // counted decisions that were 1
    logic       armed;          // a decision below threshold seen since CAL_DONE

    // Two-flop synchroniser with asynchronous reset.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_s1 <= 1'b0;
            en_s2 <= 1'b0;
        end else begin
            en_s1 <= 1'b1;
            en_s2 <= en_s1;
        end
    end

    // Capture of the decision on the CLK fall (half a cycle after CK rises).
    always_ff @(negedge clk or negedge en) begin
        if (!en) comp_q <= 1'b0;
        else     comp_q <= comp;
    end

    // Majority of three: two counted ones already, or one and this one.
    logic keep;
    assign keep = ones[1] | (ones[0] & comp_q);

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state     <= IDLE;
            cnt       <= 3'd0;
            bit_i     <= 3'd4;
            ones      <= 2'd0;
            trim      <= TRIM_MID;
            cal       <= 1'b0;
            cal_done  <= 1'b0;
            hit       <= 1'b0;
            armed     <= 1'b0;
        end else begin
            // HIT is armed by the first decision below threshold after
            // CAL_DONE, so a pulse already on the shaper when calibration
            // ends is never counted, and HIT is never 1 while CAL_DONE is 0.
            if (cal_done && !comp_q) armed <= 1'b1;
            hit <= armed & comp_q;

            case (state)
                IDLE: begin
                    if (en_s2 && !cal_done) begin
                        state <= SETTLE;
                        cnt   <= 3'd0;
                        cal   <= 1'b1;
                    end
                end

                SETTLE: begin
                    cnt <= cnt + 3'd1;
                    if (cnt == 3'd7) begin
                        state <= SEARCH;
                        cnt   <= 3'd0;
                        bit_i <= 3'd4;
                        ones  <= 2'd0;
                        trim  <= TRIM_MID;
                    end
                end

                SEARCH: begin
                    cnt <= cnt + 3'd1;
                    // cnt 2 and 3: count the decisions made on B2 and B3.
                    if ((cnt == 3'd2 || cnt == 3'd3) && comp_q) ones <= ones + 2'd1;
                    if (cnt == 3'd4) begin
                        // Third counted decision (made on B4): keep or clear.
                        if (!keep) trim[bit_i] <= 1'b0;
                        cnt  <= 3'd0;
                        ones <= 2'd0;
                        if (bit_i == 3'd0) begin
                            state <= RELEASE;
                            cal   <= 1'b0;
                        end else begin
                            bit_i            <= bit_i - 3'd1;
                            trim[bit_i - 1]  <= 1'b1;
                        end
                    end
                end

                RELEASE: begin
                    cnt <= cnt + 3'd1;
                    if (cnt == 3'd3) begin
                        state    <= IDLE;
                        cal_done <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
