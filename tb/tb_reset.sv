// ==========================================================================
// tb_reset.sv   reset of pt_ctrl from unknown inputs and state
// ==========================================================================

`timescale 1ns/1ps

module tb_reset;

    localparam real TCLK_NS = 25.0;

    logic       clk  = 1'b0;
    logic       en   = 1'bx;
    logic       comp = 1'bx;
    bit         clock_on = 1'b1;
    logic       hit, cal_done, cal;
    logic [4:0] trim;

    pt_ctrl dut (.clk, .en, .comp, .hit, .cal_done, .cal, .trim);

    always begin
        #(TCLK_NS / 2.0);
        if (clock_on) clk = ~clk;
    end

    // ---- unknown output bits ----
    // Bit by bit with ===: Icarus 13 evaluates $isunknown wrongly as a task
    // argument.
    integer samples = 0, unknown_outputs = 0;

    function automatic integer unknown_bits();
        logic [7:0] v;
        v = {hit, cal_done, cal, trim};
        unknown_bits = 0;
        for (int i = 0; i < 8; i++)
            if (v[i] !== 1'b0 && v[i] !== 1'b1) unknown_bits += 1;
    endfunction

    task automatic sample(input string where);
        integer n;
        n = unknown_bits();
        samples += 1;
        if (n > 0) begin
            unknown_outputs += n;
            $display("FAIL: %0d unknown output bits %s: hit %b cal_done %b cal %b trim %b (t = %0.1f ns)",
                     n, where, hit, cal_done, cal, trim, $realtime);
        end
    endtask

    // ---- comp through 0, 1, X and Z ----
    integer step = 0;

    task automatic next_comp();
        case (step % 4)
            0: comp = 1'b0;
            1: comp = 1'b1;
            2: comp = 1'bx;
            3: comp = 1'bz;
        endcase
        step += 1;
    endtask

    // ---- EN low, clock running, comp wandering ----
    task automatic sample_running(input integer cycles, input string where);
        repeat (cycles) begin
            @(posedge clk);
            #1 sample(where);
            #5 next_comp();
            @(negedge clk);
            #1 sample(where);
            #5 next_comp();
        end
    endtask

    // ---- clock stopped, comp wandering ----
    task automatic sample_stopped(input integer n, input string where);
        repeat (n) begin
            #10 sample(where);
            next_comp();
        end
    endtask

    task automatic stop_clock_at(input logic level);
        if (level) @(posedge clk);
        else       @(negedge clk);
        clock_on = 1'b0;
    endtask

    // Unknown inputs with EN high
    task automatic unknown_run(input integer cycles);
        repeat (cycles) begin
            @(negedge clk);
            next_comp();
        end
    endtask

    // Registers of the controller to X, as at power-up. The RTL's if
    // statements never turn an X input into an X state, so X is written into
    // the registers (a released variable keeps its value). The state code is
    // left out: Icarus takes no cast to the controller's own enum type here.
    task automatic scramble();
        force dut.en_s1    = 1'bx;
        force dut.en_s2    = 1'bx;
        force dut.comp_q   = 1'bx;
        force dut.cnt      = 'x;
        force dut.bit_i    = 'x;
        force dut.ones     = 'x;
        force dut.armed    = 1'bx;
        force dut.trim     = 'x;
        force dut.cal      = 1'bx;
        force dut.cal_done = 1'bx;
        force dut.hit      = 1'bx;
        #0.1;
        release dut.en_s1;
        release dut.en_s2;
        release dut.comp_q;
        release dut.cnt;
        release dut.bit_i;
        release dut.ones;
        release dut.armed;
        release dut.trim;
        release dut.cal;
        release dut.cal_done;
        release dut.hit;
    endtask

    task automatic report_state(input string where);
        $display("%s: %0d unknown output bits", where, unknown_bits());
    endtask

    initial begin
        // ---- reset with the clock stopped, from the power-up state ----
        clock_on = 1'b0;
        repeat (4) #10 next_comp();
        en = 1'bz;
        repeat (4) #10 next_comp();
        report_state("before the reset with the clock stopped");
        en = 1'b0;
        #0.1 sample("at once after EN falls, clock stopped");
        sample_stopped(100, "with EN low, clock stopped");
        clock_on = 1'b1;
        sample_running(40, "with EN low, clock started");
        stop_clock_at(1'b1);
        sample_stopped(100, "with EN low, clock stopped high");

        // ---- reset with the clock running ----
        // Unknown inputs on a running controller, then X in its registers.
        clock_on = 1'b1;
        en = 1'bx;
        unknown_run(12);
        en = 1'bz;
        unknown_run(12);
        en = 1'b1;
        unknown_run(30);
        @(negedge clk);
        scramble();
        #1 report_state("before the reset with the clock running");
        #3 en = 1'b0;
        #0.1 sample("at once after EN falls, clock running");
        sample_running(40, "with EN low, clock running");
        stop_clock_at(1'b0);
        sample_stopped(100, "with EN low, clock stopped low");
        clock_on = 1'b1;
        sample_running(4, "with EN low, clock restarted");

        $display("tb_reset: %0d samples, unknown_outputs %0d", samples, unknown_outputs);
        $finish;
    end

    initial begin
        #1ms;
        $display("FAIL: time-out");
        $finish;
    end

endmodule
