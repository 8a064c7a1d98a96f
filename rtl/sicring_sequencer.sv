// Start-up, calibration and lock sequencer

module sicring_sequencer #(
    parameter int START_CYCLES  = 64,
    parameter int RING_CYCLES   = 48,
    parameter int SETTLE_CYCLES = 128,
    parameter int RESET_CYCLES  = 4,
    parameter int LOCK_TIMEOUT  = 2048,
    parameter int RETRY_CYCLES  = 65536,
    parameter int FORGET_CYCLES = 65536
) (
    input  logic       clk,
    input  logic       rst_n,

    // Band search
    output logic       search_start,
    output logic       search_stop,
    input  logic       search_apply,
    input  logic [3:0] search_band,
    input  logic       search_done,
    input  logic [3:0] search_result,

    // Lock detector
    output logic       detect_run,
    input  logic       locked,
    input  logic       loss,
    input  logic       ahead,

    // Reference back after a stop
    input  logic       ref_back,

    // Registers
    input  logic       band_override,
    input  logic [3:0] override_band,
    input  logic       override_take,

    // Analog controls
    output logic [3:0] band,
    output logic       hold,
    output logic       pdb,
    output logic       div_run,

    // Status
    output logic       lol,
    output logic       searched,
    output logic       cal_fail,
    output logic [3:0] band_found
);

    typedef enum logic [2:0] {
        START,
        SEARCH,
        ALIGN,
        TRACK,
        LOCKED
    } state_t;

    typedef enum logic [1:0] {
        STAY,
        RESEARCH,
        CLOSE
    } action_t;

    state_t      state;
    logic [15:0] timer;
    logic [1:0]  fail_count;
    logic        loss_seen;
    logic [3:0]  loss_band;
    logic [3:0]  stepped;
    logic [15:0] timeout;
    logic        restart;
    logic        interrupt;
    logic        timed_out;
    logic        second_fail;
    logic        same_loss;
    action_t     action;
    logic [3:0]  close_band;

    // One band toward the count: divided edges ahead means the ring is fast
    always_comb begin
        stepped = band;
        if (ahead && band != 4'h0)
            stepped = band - 1'b1;
        else if (!ahead && band != 4'hf)
            stepped = band + 1'b1;
    end

    assign timeout     = cal_fail ? 16'(RETRY_CYCLES - 1) : 16'(LOCK_TIMEOUT - 1);
    assign restart     = state != START && ref_back;
    assign interrupt   = restart || override_take;
    assign timed_out   = state == TRACK && !locked && timer == timeout;
    assign second_fail = fail_count == 2'd1;
    assign same_loss   = loss_seen && loss_band == band;

    // Choose what follows
    always_comb begin
        action     = STAY;
        close_band = band;

        if (override_take) begin
            action     = CLOSE;
            close_band = override_band;
        end else if (restart) begin
            action     = RESEARCH;
            close_band = override_band;
            if (band_override)
                action = CLOSE;
        end else begin
            case (state)
                START: begin
                    if (timer == 16'(START_CYCLES - 1)) begin
                        action     = RESEARCH;
                        close_band = override_band;
                        if (band_override)
                            action = CLOSE;
                    end
                end

                SEARCH: begin
                    if (search_done) begin
                        action     = CLOSE;
                        close_band = search_result;
                    end
                end

                TRACK: begin
                    if (timed_out) begin
                        if (band_override) begin
                            action     = CLOSE;
                            close_band = override_band;
                        end else if (second_fail && !cal_fail) begin
                            action     = CLOSE;
                            close_band = stepped;
                        end else begin
                            action = RESEARCH;
                        end
                    end
                end

                LOCKED: begin
                    if (loss) begin
                        if (band_override) begin
                            action     = CLOSE;
                            close_band = override_band;
                        end else if (same_loss) begin
                            action     = CLOSE;
                            close_band = stepped;
                        end else begin
                            action = RESEARCH;
                        end
                    end
                end

                default: action = STAY;
            endcase
        end
    end

    // A close or a restart ends a running search
    assign search_stop = interrupt;

    // Sequence the analog controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= START;
            timer        <= '0;
            search_start <= 1'b0;
            detect_run   <= 1'b0;
            band         <= '0;
            hold         <= 1'b1;
            pdb          <= 1'b0;
            div_run      <= 1'b0;
        end else begin
            search_start <= 1'b0;
            pdb          <= 1'b1;
            if (timer != 16'hffff)
                timer <= timer + 1'b1;

            if (search_apply && state == SEARCH)
                band <= search_band;

            case (action)
                RESEARCH: begin
                    state        <= SEARCH;
                    search_start <= 1'b1;
                    hold         <= 1'b1;
                    div_run      <= 1'b1;
                    detect_run   <= 1'b0;
                end

                // Straight after a whole search the filter has settled at VMID; from a running
                // loop or a search cut short, C1 needs about four R1 C1 time constants under HOLD
                // to get there.
                CLOSE: begin
                    state      <= ALIGN;
                    band       <= close_band;
                    hold       <= 1'b1;
                    detect_run <= 1'b0;
                    if (state == SEARCH && search_done && !interrupt) begin
                        timer   <= 16'(SETTLE_CYCLES);
                        div_run <= 1'b0;
                    end else begin
                        timer <= '0;
                    end
                end

                default: begin
                    // Let the divider run once the bias has started the ring. A close during
                    // start-up waits here too: the count's reset is released by divided edges.
                    if ((state == START || state == ALIGN) && timer == 16'(RING_CYCLES - 1))
                        div_run <= 1'b1;

                    // Reset the divider and release it on a falling edge, so that its first
                    // edge lands near the reference edge on which the loop closes.
                    if (state == ALIGN && timer == 16'(SETTLE_CYCLES - 1))
                        div_run <= 1'b0;
                    if (state == ALIGN && timer == 16'(SETTLE_CYCLES + RESET_CYCLES - 1))
                        div_run <= 1'b1;
                    if (state == ALIGN && timer == 16'(SETTLE_CYCLES + RESET_CYCLES)) begin
                        state      <= TRACK;
                        timer      <= '0;
                        hold       <= 1'b0;
                        detect_run <= 1'b1;
                    end
                    if (state == TRACK && locked) begin
                        state <= LOCKED;
                        timer <= '0;
                    end
                end
            endcase
        end
    end

    // Keep the retry record and the status
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lol        <= 1'b0;
            searched   <= 1'b0;
            cal_fail   <= 1'b0;
            band_found <= '0;
            fail_count <= '0;
            loss_seen  <= 1'b0;
            loss_band  <= '0;
        end else begin
            if (ref_back && state != START)
                lol <= 1'b1;
            if (override_take) begin
                fail_count <= '0;
                loss_seen  <= 1'b0;
            end

            if (action == RESEARCH)
                searched <= 1'b0;
            if (action == CLOSE && band_override)
                searched <= 1'b0;

            if (state == SEARCH && search_done && !interrupt) begin
                searched   <= 1'b1;
                band_found <= search_result;
            end

            // Lock: the record starts afresh
            if (state == TRACK && locked && !interrupt) begin
                lol        <= 1'b0;
                cal_fail   <= 1'b0;
                fail_count <= '0;
            end

            // Retry, step the band, then give up. Failures count in a row whatever the band: the
            // rerun search can pick the other band of a near tie, and two bands that take turns
            // must not retry forever.
            if (timed_out && !interrupt && !band_override && !cal_fail) begin
                if (fail_count == 2'd2) begin
                    cal_fail <= 1'b1;
                end else if (second_fail) begin
                    fail_count <= 2'd2;
                    band_found <= stepped;
                end else begin
                    fail_count <= 2'd1;
                end
            end

            if (state == LOCKED && timer == 16'(FORGET_CYCLES - 1))
                loss_seen <= 1'b0;

            if (state == LOCKED && loss && !interrupt) begin
                lol <= 1'b1;
                if (!band_override) begin
                    if (same_loss) begin
                        loss_seen  <= 1'b0;
                        band_found <= stepped;
                    end else begin
                        loss_seen <= 1'b1;
                        loss_band <= band;
                    end
                end
            end
        end
    end

endmodule
