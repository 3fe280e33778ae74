// Real-number model of the micresidue 1.5-bit stage, timed against CLK as the transistors are.
`timescale 1ns / 1ps

module micresidue #(
    parameter real A0_DB          = 90.0,    // OTA gain at zero differential output
    parameter real A_POS_DB       = 90.0,    // OTA gain at +0.7 V differential output
    parameter real A_NEG_DB       = 90.0,    // OTA gain at -0.7 V differential output
    parameter real BETA           = 0.45,    // feedback factor in phi2
    parameter real TAU_NS         = 3.0,     // small-signal settling time constant
    parameter real SLEW_V_PER_NS  = 0.5,     // differential output slew rate
    parameter real TRIM_STEP_PCT  = 0.05,    // K change for one code, % of K
    parameter real HALF_STEP_PCT  = -0.025,  // K change with the half-step unit on, % of K
    parameter real VN_RMS         = 170e-6,  // input-referred noise a conversion, V rms
    parameter real VN_AZ_RMS      = 220e-6,  // preamp autozero kT/C at its input, V rms
    parameter real VOS_STAGE      = 0.0,     // offset of the residue, V
    parameter real OFS_HI         = 0.0,     // upper comparator threshold offset, V
    parameter real OFS_LO         = 0.0,     // lower comparator threshold offset, V
    parameter real OFS_CAL        = 0.0,     // latch offset on the preamp path, V at the preamp output
    parameter real VOS_PRE        = 0.0,     // preamp offset left after its autozero, V at its input
    parameter real PRE_GAIN       = 233.0,
    parameter real VREF           = 0.6,     // REFP - REFN
    parameter int  SEED           = 1
) (
    input  logic              clk,       // high is phi1
    input  real               vin,       // INP - INN
    input  real               kerr,      // K(16) / (G / 2) - 1
    input  logic [4:0]        trim,
    input  logic              half,
    input  logic              fen,
    input  logic              fup,
    input  logic              in_short,
    input  logic              in_ref,
    input  logic              pre_en,
    input  logic              pre_az,
    input  logic              cmp_sel,
    output real               res,       // RESP - RESN, held from the end of phi2
    output logic signed [1:0] d,
    output logic              cmp        // upper comparator's Q
);

    // PHASES AFTER CLK
    // Delays of the clock generator (clkgen bench, tt). Delay control needs the --timing option
    // of Verilator.
    localparam real T_SAMPLE = 0.3;      // CLK fall to P1E fall, the sampling instant
    localparam real T_STBS   = 0.1;      // P1E fall to the sub-ADC strobe
    localparam real T_P2     = 1.8;      // STBS to P2 rise, amplification starts
    localparam real T_P2E    = 0.3;      // CLK rise to P2E fall: residue read, STBC
    localparam real T_P1E    = 2.7;      // P2E fall to P1E rise, STBS falls
    localparam real V_EDGE   = 0.7;      // output at which A_POS_DB and A_NEG_DB hold

    localparam real A0    = 10.0 ** (A0_DB / 20.0);
    localparam real A_POS = 10.0 ** (A_POS_DB / 20.0);
    localparam real A_NEG = 10.0 ** (A_NEG_DB / 20.0);

    // SEEDED GAUSSIAN
    // xorshift64 from a splitmix64 seed and Box-Muller on two uniforms, so that both simulators
    // (Icarus and Verilator) draw the same sequence.
    longint unsigned rng;

    initial begin
        longint unsigned z;
        z = 64'(SEED) + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        rng = (z == 0) ? 64'h1 : z;
    end

    function automatic real uniform();
        rng = rng ^ (rng << 13);
        rng = rng ^ (rng >> 7);
        rng = rng ^ (rng << 17);
        return (real'(rng >> 11) + 1.0) / 9007199254740992.0;   // (0, 1]
    endfunction

    function automatic real gauss();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // CLOSED LOOP
    // 1 / (A beta) at output v, 1 / A rising with v squared towards each edge
    function automatic real loop_error(input real v);
        real x, inv_a;
        x = v / V_EDGE;
        if (x >= 0.0) inv_a = 1.0 / A0 + (1.0 / A_POS - 1.0 / A0) * x * x;
        else          inv_a = 1.0 / A0 + (1.0 / A_NEG - 1.0 / A0) * x * x;
        return inv_a / BETA;
    endfunction

    // K / (G / 2) at a trim code, the half-step unit counted
    function automatic real k_ratio(input logic [4:0] code, input logic half_on);
        return (1.0 + kerr) * (1.0 + TRIM_STEP_PCT / 100.0 * (real'(code) - 16.0)
                               + (half_on ? HALF_STEP_PCT / 100.0 : 0.0));
    endfunction

    // R = G(A, beta) Vin - D K Vref, with G = 2 / (1 + 1 / (A beta))
    function automatic real final_residue(input real v_held, input int decision, input real k);
        real ideal, r;
        ideal = 2.0 * v_held - real'(decision) * k * VREF;
        r = ideal;
        repeat (3) r = ideal / (1.0 + loop_error(r));
        return r + VOS_STAGE;
    endfunction

    // slew at SLEW_V_PER_NS, then a single pole
    function automatic real settled(input real target, input real t);
        real size, t_slew, sgn;
        size = (target < 0.0) ? -target : target;
        sgn  = (target < 0.0) ? -1.0 : 1.0;
        if (t <= 0.0) return 0.0;
        if (size <= SLEW_V_PER_NS * TAU_NS) return target * (1.0 - $exp(-t / TAU_NS));
        t_slew = (size - SLEW_V_PER_NS * TAU_NS) / SLEW_V_PER_NS;
        if (t <= t_slew) return sgn * SLEW_V_PER_NS * t;
        return sgn * (size - SLEW_V_PER_NS * TAU_NS * $exp(-(t - t_slew) / TAU_NS));
    endfunction

    // CONVERSION STATE
    real         v_held;          // sampled differential input with its noise
    real         target;          // residue the loop settles to
    real         t_amplify;       // P2 rise
    real         stored;          // preamp input stored at the autozero opening
    logic        autozero;        // this phi2 autozeroes the preamp
    logic        decided_hi, decided_lo;
    logic        converting;
    real         latch_offset;    // OFS_CAL; a bench may set a part's own

    initial begin
        res          = 0.0;
        d            = 2'sd0;
        cmp          = 1'b0;
        v_held       = 0.0;
        target       = 0.0;
        t_amplify    = 0.0;
        stored       = 0.0;
        autozero     = 1'b0;
        decided_hi   = 1'b0;
        decided_lo   = 1'b0;
        converting   = 1'b0;
        latch_offset = OFS_CAL;
    end

    // SAMPLING, SUB-ADC, AMPLIFICATION
    // Controls are read after the CLK fall, as the phases see them: calctl loads them on that edge.
    always begin
        real v_mux, noise;
        int  decision;

        @(negedge clk);
        #(T_SAMPLE);
        if (in_short)    v_mux = 0.0;
        else if (in_ref) v_mux = VREF;
        else             v_mux = vin;
        noise  = gauss();
        v_held = v_mux + VN_RMS * noise;

        #(T_STBS);
        decided_hi = (v_held > VREF / 4.0 + OFS_HI);
        decided_lo = (v_held < -VREF / 4.0 + OFS_LO);
        if (!cmp_sel) cmp = decided_hi;

        #(T_P2);
        if (cmp_sel) cmp = 1'b0;
        if (fen)             decision = fup ? 1 : -1;
        else if (decided_hi) decision = 1;
        else if (decided_lo) decision = -1;
        else                 decision = 0;
        d          = 2'(decision);
        target     = final_residue(v_held, decision, k_ratio(trim, half));
        t_amplify  = $realtime;
        autozero   = pre_en && pre_az;
        converting = 1'b1;
    end

    // RESIDUE READ, PREAMP, CALIBRATION STROBE
    always begin
        real r, noise_az;

        @(posedge clk);
        #(T_P2E);
        if (converting) begin
            noise_az = gauss();
            r   = settled(target, $realtime - t_amplify);
            res = r;
            if (autozero) stored = r + VN_AZ_RMS * noise_az;
            else if (cmp_sel) cmp = pre_en && (PRE_GAIN * (r - stored + VOS_PRE) + latch_offset > 0.0);
        end
        converting = 1'b0;

        #(T_P1E);
        if (!cmp_sel) cmp = 1'b0;
    end

endmodule
