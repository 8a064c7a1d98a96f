// Binary band search

module sicring_band_search #(
    parameter int WAIT_CYCLES  = 8,
    parameter int COUNT_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       stop,
    input  logic [7:0] div_count,
    output logic       apply,
    output logic [3:0] apply_band,
    output logic       done,
    output logic [3:0] result
);

    // div_count holds the Gray count sampled on REF's falling edge 2.5 cycles earlier. Reading
    // it LAG_CYCLES after the wait puts each window's first sample on the first falling edge at
    // least WAIT_CYCLES after the band change (8.5 cycles), where the model's search opens its
    // windows too.
    localparam int LAG_CYCLES    = 3;
    localparam int OPEN_CYCLES   = WAIT_CYCLES + LAG_CYCLES;
    localparam int WINDOW_CYCLES = OPEN_CYCLES + COUNT_CYCLES;
    localparam logic [7:0] TARGET = 8'(COUNT_CYCLES);

    logic       busy;
    logic       closing;
    logic       close_lower;
    logic [1:0] bit_index;
    logic [3:0] trial;
    logic [6:0] tick;
    logic [7:0] window_start;
    logic [7:0] last_count;
    logic [7:0] count;
    logic       under;
    logic       window_open;
    logic       window_end;
    logic [3:0] lower;
    logic [7:0] lower_count;
    logic [7:0] upper_count;
    logic       take_upper;
    logic [3:0] next_trial;

    function automatic logic [7:0] distance(input logic [7:0] value);
        distance = (value >= TARGET) ? value - TARGET : TARGET - value;
    endfunction

    assign count       = div_count - window_start;
    assign under       = count < TARGET;
    assign window_open = busy && tick == 7'(OPEN_CYCLES - 1);
    assign window_end  = busy && tick == 7'(WINDOW_CYCLES - 1);

    // Weigh the two bands around the target; a tie goes to the upper band
    assign lower       = close_lower ? trial : trial - 1'b1;
    assign lower_count = close_lower ? count : last_count;
    assign upper_count = close_lower ? last_count : count;
    assign take_upper  = distance(upper_count) <= distance(lower_count);

    // Decide at the end of each window
    always_comb begin
        next_trial = trial;
        done       = 1'b0;
        result     = trial;
        apply      = start;
        apply_band = 4'b1000;

        if (!start && !stop && window_end) begin
            if (closing) begin
                done   = 1'b1;
                result = take_upper ? lower + 1'b1 : lower;
            end else if (bit_index != 0) begin
                next_trial[bit_index]     = under;
                next_trial[bit_index - 1] = 1'b1;
                apply                     = 1'b1;
            end else if (under && trial == 4'hf) begin
                // Band 15 counts under the target and has no upper neighbour to weigh
                done = 1'b1;
            end else begin
                // Count the neighbour that the last trial did not
                next_trial = under ? trial + 1'b1 : trial - 1'b1;
                apply      = 1'b1;
            end
            apply_band = next_trial;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy         <= 1'b0;
            closing      <= 1'b0;
            close_lower  <= 1'b0;
            bit_index    <= '0;
            trial        <= '0;
            tick         <= '0;
            window_start <= '0;
            last_count   <= '0;
        end else if (start) begin
            busy      <= 1'b1;
            closing   <= 1'b0;
            bit_index <= 2'd3;
            trial     <= 4'b1000;
            tick      <= '0;
        end else if (stop) begin
            busy    <= 1'b0;
            closing <= 1'b0;
            tick    <= '0;
        end else if (busy) begin
            tick <= tick + 1'b1;

            // Open the count once the band has settled
            if (window_open)
                window_start <= div_count;

            if (window_end) begin
                tick       <= '0;
                last_count <= count;
                trial      <= next_trial;
                if (done)
                    busy <= 1'b0;
                if (!closing && bit_index == 0) begin
                    closing     <= 1'b1;
                    close_lower <= !under;
                end
                if (bit_index != 0)
                    bit_index <= bit_index - 1'b1;
            end
        end
    end

endmodule
