// Real-number model of one MUNA channel without its controller, driven by the controller's pins.
// The electrode current charges Cp while S1 is open and moves onto Cf while S1 is closed, so each
// sample collects the 50 us between two openings of S1, and out falls by the collected charge over
// Cf, less the gain loss g, from the zero level that S4 sets. One noise draw a conversion is added
// where S1 opens. convert() gives the same sample without pins, one call a conversion.

`timescale 1ns/1ps

module muna_model (
    input  logic run,
    input  logic phi1,
    input  logic phi1d,
    input  logic rst,
    input  logic phi2,
    input  real  i_in,
    output real  out,
    output logic ovr
);

    // Parameters of the corner, from block runs, set by plusargs
    real cf         = 1.0e-12;   // F, Cf at the corner
    real gain_loss  = 0.0;       // g: charge left on Cp, the C_AZ divider and the buffer
    real i_leak     = 0.0;       // A, leakage and the conversion's switch edges less the dummy's
    real i_off      = 0.0;       // A, OTA offset across the electrode's 1 GOhm
    real v_zero     = 1.65;      // V, out with S4 closed
    real v_thr      = 0.92;      // V, out where the comparator trips
    real white      = 0.0;       // A rms a sample, every white term
    real flicker_k  = 0.0;       // A^2, input current noise K/f across the electrode
    real window     = 50.0e-6;   // s, current collected into one sample
    real period     = 60.0e-6;   // s, one conversion
    integer seed    = 1;
    integer noise   = 0;

    initial begin
        void'($value$plusargs("cf=%f", cf));
        void'($value$plusargs("gain_loss=%f", gain_loss));
        void'($value$plusargs("i_leak=%f", i_leak));
        void'($value$plusargs("i_off=%f", i_off));
        void'($value$plusargs("v_zero=%f", v_zero));
        void'($value$plusargs("v_thr=%f", v_thr));
        void'($value$plusargs("white=%f", white));
        void'($value$plusargs("flicker_k=%f", flicker_k));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("noise=%d", noise));
        flicker_start();
    end

    // Seeded Gaussian of unit variance
    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // 1/f current as a sum of relaxation processes, two a decade from 1 uHz to 10 Hz. Each
    // carries K ln(r) of variance, which sums to K/f between the end poles. Above 10 Hz the 1/f
    // density is over three decades under the white floor, so it is left out. A process is updated
    // every 2^n conversions while that step stays under a tenth of its time constant, which
    // keeps the long record near one draw a conversion.
    localparam int Poles = 15;
    real    pole_state [Poles];
    real    pole_decay [Poles];
    real    pole_kick  [Poles];
    longint pole_every [Poles];
    real    flicker_sum = 0.0;
    longint step_count = 0;

    // Poles run from the fastest, so the ones due at a step come first
    function automatic void flicker_start();
        real frequency, ratio, sigma, decay;
        longint every;
        ratio = 10.0 ** 0.5;
        flicker_sum = 0.0;
        for (int k = 0; k < Poles; k++) begin
            frequency = 10.0 / ratio ** k;
            sigma     = $sqrt(flicker_k * $ln(ratio));
            every     = 1;
            while (every < (64'd1 << 40) && 6.2832 * frequency * period * every * 2 < 0.1)
                every = every * 2;
            decay = $exp(-6.2832 * frequency * period * every);
            pole_every[k] = every;
            pole_decay[k] = decay;
            pole_kick[k]  = sigma * $sqrt(1.0 - decay * decay);
            pole_state[k] = (noise != 0) ? sigma * gauss() : 0.0;
            flicker_sum  += pole_state[k];
        end
    endfunction

    function automatic real flicker_step();
        real next;
        for (int k = 0; k < Poles && step_count % pole_every[k] == 0; k++) begin
            next = pole_decay[k] * pole_state[k] + pole_kick[k] * gauss();
            flicker_sum += next - pole_state[k];
            pole_state[k] = next;
        end
        step_count++;
        return flicker_sum;
    endfunction

    // Noise current of one sample, A
    function automatic real noise_draw();
        if (noise == 0)
            return 0.0;
        return white * gauss() + flicker_step();
    endfunction

    // One conversion of a steady current, V(zero) - V(signal)
    function automatic real convert(input real current);
        return (current + i_leak + i_off + noise_draw()) * window / cf * (1.0 - gain_loss);
    endfunction

    // Pin-level state: charge on Cp, on Cf, and on Cf when S4 opened
    real q_cp     = 0.0;
    real q_f      = 0.0;
    real q_f_az   = 0.0;
    real t_last   = 0.0;
    real t_window = 0.0;

    // Switches as they stood since the last event, because a pin event arrives after the edge
    logic was_run = 1'b0, was_phi1 = 1'b0, was_rst = 1'b0;

    task automatic advance();
        real charge;
        charge = (i_in + i_leak + i_off) * ($realtime - t_last) * 1.0e-9;
        t_last = $realtime;
        if (!was_run)
            q_cp = 0.0;
        else if (!was_phi1)
            q_cp += charge;
        else if (!was_rst)
            q_f += charge;
    endtask

    task automatic settle();
        was_run  = run;
        was_phi1 = phi1;
        was_rst  = rst;
        if (!run) begin
            q_cp = 0.0;
            q_f = 0.0;
            q_f_az = 0.0;
        end
        if (rst)
            q_f = 0.0;
        if (phi1 && !rst) begin
            q_f += q_cp;
            q_cp = 0.0;
        end
        if (phi1 && rst)
            q_cp = 0.0;
        if (phi2)
            q_f_az = q_f;
    endtask

    always @(i_in) begin
        advance();
    end

    // S1 opening closes a window: its noise draw lands on Cf with the collected charge
    always @(negedge phi1) begin
        advance();
        if (was_run && !was_rst && ($realtime - t_window) * 1.0e-9 > 0.5 * window)
            q_f += noise_draw() * window;
        t_window = $realtime;
        settle();
    end

    always @(posedge phi1 or posedge rst or negedge rst or posedge phi2 or negedge phi2 or run) begin
        advance();
        settle();
    end

    // Output and comparator
    always @* begin
        if (!run) begin
            out = 0.0;
            ovr = 1'b0;
        end else begin
            out = v_zero - (q_f - q_f_az) / cf * (1.0 - gain_loss);
            ovr = out < v_thr;
        end
    end

    // Keep out moving while charge flows onto Cf, off the clock's 500 ns grid
    initial #50 forever #100 if (run && phi1 && !rst) begin
        advance();
    end

endmodule
