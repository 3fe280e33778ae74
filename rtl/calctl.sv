// Power-up calibration of the micresidue reference term by a voted successive approximation.

module calctl #(
    parameter int WAIT_CYCLES = 10,   // start-up wait, from the bias start-up bench: 2 us at 5 MHz
    parameter int PRE_LEAD    = 2     // preamp enabled this many cycles before its first autozero
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,          // upper comparator's Q, valid after STBC
    output logic [4:0] trim,         // 16 = K as drawn
    output logic       half,         // half-step unit, while comparing
    output logic       fen,
    output logic       fup,          // 1: D = +1, 0: D = -1
    output logic       in_short,
    output logic       in_ref,
    output logic       pre_en,
    output logic       pre_az,       // A's phi1 and phi2; the preamp gates it with P2E
    output logic       cmp_sel,      // upper comparator on the preamp (B's strobe only)
    output logic       cmfb_pre,
    output logic       done,
    output logic       sat
);

    // STEPS
    // 0..3 move the code by 8, 4, 2, 1 on one vote; 4 is the redundant 1 and 5 keeps the code or
    // lowers it by one, each on a majority of five votes.
    localparam logic [2:0] LAST_STEP   = 3'd5;
    localparam logic [2:0] FIRST_VOTED = 3'd4;
    localparam logic [2:0] VOTES       = 3'd5;
    localparam int WAIT_W = $clog2(WAIT_CYCLES + 1);

    function automatic logic signed [6:0] step_size(input logic [2:0] k);
        case (k)
            3'd0:    step_size = 7'sd8;
            3'd1:    step_size = 7'sd4;
            3'd2:    step_size = 7'sd2;
            default: step_size = 7'sd1;
        endcase
    endfunction

    function automatic logic [4:0] clamp(input logic signed [6:0] c);
        if (c < 0)       clamp = 5'd0;
        else if (c > 31) clamp = 5'd31;
        else             clamp = c[4:0];
    endfunction

    typedef enum logic [1:0] {S_WAIT, S_CAL, S_DONE} state_t;

    state_t            state;
    logic [WAIT_W-1:0] wait_count;
    logic              conv_b;       // the phi2 now starting belongs to B
    logic [2:0]        step;
    logic [2:0]        vote;
    logic [2:0]        ones;         // votes for 'up' so far in this step
    logic signed [6:0] code;         // may leave 0..31 before the clamp
    logic              mode_short, mode_ref;

    // CLOCK GATE
    // gclk = clk | disable, with disable following done only while clk is high: no glitch.
    logic disable_clk;
    always_latch begin
        if (!rst_n)   disable_clk = 1'b0;
        else if (clk) disable_clk = done;
    end
    wire gclk = clk | disable_clk;

    // DECISION OF THE PENDING STEP
    wire       voted     = (step >= FIRST_VOTED);
    wire       last_vote = !voted || (vote == VOTES - 3'd1);
    wire [2:0] ones_next = ones + {2'b0, cmp};
    wire       up        = voted ? (ones_next >= 3'd3) : cmp;
    wire       last_cmp  = (step == LAST_STEP) && last_vote;

    logic signed [6:0] code_next;
    always_comb begin
        code_next = code;
        if (last_vote) begin
            if (step == LAST_STEP) code_next = up ? code : code - 7'sd1;
            else                   code_next = up ? code + step_size(step) : code - step_size(step);
        end
    end

    // FALLING EDGE: DECISION, CODE, FORCING, AUTOZERO
    // The decision of B is strobed at the CLK rise that ends B and read on the next fall, which
    // also loads the code and the forcing for the phi2 that it starts.
    always_ff @(negedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= S_WAIT;
            wait_count <= '0;
            conv_b     <= 1'b0;
            step       <= '0;
            vote       <= '0;
            ones       <= '0;
            code       <= 7'sd16;
            trim       <= 5'd16;
            half       <= 1'b0;
            fen        <= 1'b0;
            fup        <= 1'b0;
            pre_en     <= 1'b0;
            cmp_sel    <= 1'b0;
            mode_short <= 1'b0;
            mode_ref   <= 1'b0;
            done       <= 1'b0;
            sat        <= 1'b0;
        end else begin
            case (state)
                S_WAIT: begin
                    wait_count <= wait_count + 1'b1;
                    if (wait_count == WAIT_W'(WAIT_CYCLES - PRE_LEAD))
                        pre_en <= 1'b1;
                    if (wait_count == WAIT_W'(WAIT_CYCLES - 1))
                        mode_short <= 1'b1;
                    if (wait_count == WAIT_W'(WAIT_CYCLES)) begin
                        state      <= S_CAL;
                        fen        <= 1'b1;
                        fup        <= 1'b0;
                        half       <= 1'b1;
                        conv_b     <= 1'b1;
                        mode_short <= 1'b0;
                        mode_ref   <= 1'b1;
                    end
                end

                S_CAL: begin
                    if (conv_b) begin
                        fup        <= 1'b1;
                        cmp_sel    <= 1'b1;
                        conv_b     <= 1'b0;
                        mode_ref   <= 1'b0;
                        mode_short <= !last_cmp;
                    end else begin
                        // The comparator leaves the preamp here, so that it neither strobes
                        // nor kicks the preamp outputs while the preamp autozeroes on A.
                        cmp_sel <= 1'b0;
                        code    <= code_next;
                        trim    <= clamp(code_next);
                        if (last_vote) begin
                            step <= step + 3'd1;
                            vote <= '0;
                            ones <= '0;
                        end else begin
                            vote <= vote + 3'd1;
                            ones <= ones_next;
                        end

                        if (last_cmp) begin
                            state      <= S_DONE;
                            done       <= 1'b1;
                            sat        <= (code_next <= 0) || (code_next >= 31);
                            fen        <= 1'b0;
                            fup        <= 1'b0;
                            pre_en     <= 1'b0;
                            half       <= 1'b0;
                            mode_short <= 1'b0;
                            mode_ref   <= 1'b0;
                        end else begin
                            fup        <= 1'b0;
                            conv_b     <= 1'b1;
                            mode_short <= 1'b0;
                            mode_ref   <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // RISING EDGE: INPUT MODE AND AUTOZERO
    // Loaded at the start of phi1, so that no mode edge falls near the sampling instant. The
    // autozero level spans A's phi1 and phi2: loaded at a CLK fall, it rose and fell about as P2E
    // rises, and a late fall closed the autozero for an instant at the start of B.
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            in_short <= 1'b0;
            in_ref   <= 1'b0;
            pre_az   <= 1'b0;
        end else begin
            in_short <= mode_short;
            in_ref   <= mode_ref;
            pre_az   <= mode_short;
        end
    end

    // CMFB PRESET
    always_ff @(negedge gclk or negedge rst_n) begin
        if (!rst_n) cmfb_pre <= 1'b1;
        else        cmfb_pre <= 1'b0;
    end

endmodule
