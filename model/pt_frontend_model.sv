// ==========================================================================
// pt_frontend_model.sv   CSA and CR-RC shaper, real-number model
// ==========================================================================

`timescale 1ns/1ps

module pt_frontend_model #(
    parameter integer MAX_PULSES = 32
) (
    input  real  gain_mv_fc,     // shaper peak per unit charge
    input  real  peaking_ns,     // CR-RC time constant = peaking time
    input  real  baseline_mv,
    input  real  enc_e,          // noise at the shaper output, in electrons
    output real  shp_mv          // value at the last evaluation
);

    localparam real Q_E_FC = 1.602176634e-4;   // electron charge in fC

    // ---- charges on the shaper (pile-up) ----
    real    arrival_ns [0:MAX_PULSES-1];
    real    charge_fc  [0:MAX_PULSES-1];
    integer next_slot = 0;

    initial begin
        for (int k = 0; k < MAX_PULSES; k++) begin
            arrival_ns[k] = -1.0e12;
            charge_fc[k]  = 0.0;
        end
    end

    task automatic inject(input real q_fc);
        arrival_ns[next_slot] = $realtime;
        charge_fc[next_slot]  = q_fc;
        next_slot = (next_slot + 1) % MAX_PULSES;
    endtask

    // ---- CR-RC pulse, unit peak at t = peaking time ----
    function automatic real crrc(input real t_ns);
        real x;
        if (t_ns <= 0.0) return 0.0;
        x = t_ns / peaking_ns;
        if (x > 60.0) return 0.0;
        return x * $exp(1.0 - x);
    endfunction

    function automatic real signal_mv(input real t_ns);
        real sum = 0.0;
        for (int k = 0; k < MAX_PULSES; k++)
            sum += gain_mv_fc * charge_fc[k] * crrc(t_ns - arrival_ns[k]);
        return sum;
    endfunction

    // ---- shaped noise ----
    // First-order Gauss-Markov process with the rms of the ENC and a
    // correlation time of one peaking time, stepped at each evaluation.
    integer seed    = 1;
    real    noise_mv = 0.0;
    real    t_noise  = 0.0;

    initial begin
        if (!$value$plusargs("noise_seed=%d", seed)) seed = 1;
    end

    function automatic real gauss();
        return real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
    endfunction

    task automatic step_noise(input real t_ns);
        real sigma, rho;
        sigma = enc_e * Q_E_FC * gain_mv_fc;
        rho   = $exp(-(t_ns - t_noise) / peaking_ns);
        noise_mv = rho * noise_mv + sigma * $sqrt(1.0 - rho * rho) * gauss();
        t_noise  = t_ns;
    endtask

    // ---- output ----
    task automatic evaluate();
        step_noise($realtime);
        shp_mv = baseline_mv + signal_mv($realtime) + noise_mv;
    endtask

endmodule
