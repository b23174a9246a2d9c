// Counter-based successive approximation of the coarse and fine codes against the timing reference.
module code_search #(
    parameter int  WINDOW      = 1024,    // reference cycles a count window
    parameter int  SETTLE      = 1,       // reference cycles from a code change to the window
    parameter int  ACK_TIMEOUT = 8,       // reference cycles for the counter's answer
    parameter real REF_HZ      = 2.0e6
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        lo_div16,
    input  logic        start,
    input  logic        fine_only,
    input  logic [16:0] target,
    input  logic        load,
    input  logic [6:0]  coarse_in,
    input  logic [6:0]  fine_in,
    output logic [6:0]  coarse,
    output logic [6:0]  fine,
    output logic        busy,
    output logic        done,
    output logic        no_lo,
    output logic        above_range,
    output logic        below_range,
    output logic [16:0] count
);

    // half of the count at 2.2 GHz
    localparam int NO_LO_COUNT = int'(2.2e9 / 16.0 * WINDOW / REF_HZ / 2.0);
    localparam int TIMER_BITS  = $clog2(WINDOW + 1);

    // RESET SYNCHRONISERS
    // Asserted at once in both domains, released on each domain's own clock. With no LO the
    // counter's domain stays in reset, which the reference side reads as a missing answer.
    logic [1:0] ref_reset_sync;
    logic [1:0] lo_reset_sync;
    logic       ref_reset_n;
    logic       lo_reset_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_sync <= '0;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge lo_div16 or negedge rst_n)
        if (!rst_n) lo_reset_sync <= '0;
        else        lo_reset_sync <= {lo_reset_sync[0], 1'b1};

    assign ref_reset_n = ref_reset_sync[1];
    assign lo_reset_n  = lo_reset_sync[1];

    // LO COUNTER
    // The window crosses in through two stages. The counter clears on the window's first
    // synchronised cycle and holds once it closes, so the reference side reads a still count.
    logic        window_open;           // reference domain
    logic [1:0]  open_sync;
    logic        open_last;
    logic [16:0] lo_count;

    always_ff @(posedge lo_div16 or negedge lo_reset_n)
        if (!lo_reset_n) begin
            open_sync <= '0;
            open_last <= 1'b0;
            lo_count  <= '0;
        end else begin
            open_sync <= {open_sync[0], window_open};
            open_last <= open_sync[1];
            if (open_sync[1] && !open_last)
                lo_count <= 17'd1;
            else if (open_sync[1])
                lo_count <= lo_count + 17'd1;
        end

    // ANSWER BACK TO THE REFERENCE
    logic [1:0] answer_sync;
    logic       answer;

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) answer_sync <= '0;
        else              answer_sync <= {answer_sync[0], open_sync[1]};

    assign answer = answer_sync[1];

    // SEARCH STATE
    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, CLOSING, DECIDING} state_t;
    typedef enum logic [1:0] {COARSE, FINE, FINAL} phase_t;

    state_t                state;
    phase_t                phase;
    logic [2:0]            bit_index;
    logic [1:0]            moves;        // re-centring moves so far
    logic                  answered;
    logic [TIMER_BITS-1:0] timer;
    logic                  start_last;
    logic                  mode_fine_only;

    logic too_slow;
    logic [6:0] fine_result;
    logic start_edge;

    assign too_slow    = count < target;
    assign fine_result = too_slow ? fine & ~(7'd1 << bit_index) : fine;
    assign start_edge  = start && !start_last;

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            state          <= IDLE;
            phase          <= COARSE;
            bit_index      <= 3'd6;
            moves          <= '0;
            answered       <= 1'b0;
            timer          <= '0;
            start_last     <= 1'b0;
            mode_fine_only <= 1'b0;
            window_open    <= 1'b0;
            coarse         <= 7'd64;
            fine           <= 7'd64;
            busy           <= 1'b0;
            done           <= 1'b0;
            no_lo          <= 1'b0;
            above_range    <= 1'b0;
            below_range    <= 1'b0;
            count          <= '0;
        end else begin
            start_last <= start;

            case (state)
                IDLE: begin
                    if (start_edge) begin
                        busy           <= 1'b1;
                        done           <= 1'b0;
                        no_lo          <= 1'b0;
                        above_range    <= 1'b0;
                        below_range    <= 1'b0;
                        mode_fine_only <= fine_only;
                        moves          <= '0;
                        bit_index      <= 3'd6;
                        fine           <= 7'd64;
                        if (fine_only) begin
                            phase <= FINE;
                        end else begin
                            phase  <= COARSE;
                            coarse <= 7'd64;
                        end
                        timer <= '0;
                        state <= SETTLING;
                    end else if (load) begin
                        coarse <= coarse_in;
                        fine   <= fine_in;
                    end
                end

                // the LO settles after every code change
                SETTLING: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(SETTLE - 1)) begin
                        window_open <= 1'b1;
                        answered    <= 1'b0;
                        timer       <= '0;
                        state       <= COUNTING;
                    end
                end

                COUNTING: begin
                    timer <= timer + 1'b1;
                    if (answer)
                        answered <= 1'b1;
                    if (timer == TIMER_BITS'(WINDOW - 1)) begin
                        window_open <= 1'b0;
                        timer       <= '0;
                        state       <= CLOSING;
                        if (!answered && !answer) begin
                            no_lo <= 1'b1;
                            done  <= 1'b1;
                            busy  <= 1'b0;
                            state <= IDLE;
                        end
                    end
                end

                // read the count once the counter has seen the close
                CLOSING: begin
                    timer <= timer + 1'b1;
                    if (!answer) begin
                        count <= lo_count;
                        state <= DECIDING;
                    end else if (timer == TIMER_BITS'(ACK_TIMEOUT - 1)) begin
                        no_lo <= 1'b1;
                        done  <= 1'b1;
                        busy  <= 1'b0;
                        state <= IDLE;
                    end
                end

                DECIDING: begin
                    timer <= '0;
                    state <= SETTLING;
                    if (count < 17'(NO_LO_COUNT)) begin
                        no_lo <= 1'b1;
                        done  <= 1'b1;
                        busy  <= 1'b0;
                        state <= IDLE;
                    end else begin
                        case (phase)
                            // a higher code is a lower frequency, so a bit stays set while the LO is still fast enough
                            COARSE: begin
                                if (too_slow)
                                    coarse[bit_index] <= 1'b0;
                                if (bit_index != 3'd0) begin
                                    coarse[bit_index - 1'b1] <= 1'b1;
                                    bit_index <= bit_index - 1'b1;
                                end else begin
                                    phase     <= FINE;
                                    bit_index <= 3'd6;
                                end
                            end

                            FINE: begin
                                fine <= fine_result;
                                if (bit_index != 3'd0) begin
                                    fine[bit_index - 1'b1] <= 1'b1;
                                    bit_index <= bit_index - 1'b1;
                                end else if (!mode_fine_only && moves != 2'd2 && fine_result < 7'd32 && coarse != 7'd0) begin
                                    // re-centre fine into 32 to 95 so that tracking has room both ways
                                    coarse    <= coarse - 1'b1;
                                    fine      <= 7'd64;
                                    moves     <= moves + 1'b1;
                                    bit_index <= 3'd6;
                                end else if (!mode_fine_only && moves != 2'd2 && fine_result > 7'd95 && coarse != 7'd127) begin
                                    coarse    <= coarse + 1'b1;
                                    fine      <= 7'd64;
                                    moves     <= moves + 1'b1;
                                    bit_index <= 3'd6;
                                end else begin
                                    phase <= FINAL;
                                end
                            end

                            // one more window at the codes found, for the count and the range bits
                            FINAL: begin
                                above_range <= too_slow && fine == 7'd0 && (mode_fine_only || coarse == 7'd0);
                                below_range <= count > target && fine == 7'd127 && (mode_fine_only || coarse == 7'd127);
                                done        <= 1'b1;
                                busy        <= 1'b0;
                                state       <= IDLE;
                            end

                            default: state <= IDLE;
                        endcase
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule
