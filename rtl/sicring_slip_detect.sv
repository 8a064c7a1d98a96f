// Cycle-slip lock detector

module sicring_slip_detect #(
    parameter int LOCK_CYCLES = 256,
    parameter int HOLDOFF     = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [7:0] div_count,
    output logic       locked,
    output logic       loss,
    output logic       ahead
);

    localparam int DIFF_MAX = 511;

    logic        [7:0]  last_count;
    logic signed [9:0]  diff;
    logic signed [9:0]  base;
    logic        [8:0]  steady;
    logic        [1:0]  holdoff;
    logic        [7:0]  edges;
    logic signed [11:0] sum;
    logic signed [9:0]  next_diff;
    logic signed [10:0] drift;
    logic               in_window;
    logic               slipped;

    // Divided edges this cycle, less the reference edge
    assign edges = div_count - last_count;
    assign sum   = 12'(diff) + 12'(signed'({4'b0, edges})) - 12'sd1;

    always_comb begin
        if (sum > 12'(DIFF_MAX))
            next_diff = 10'(DIFF_MAX);
        else if (sum < -12'(DIFF_MAX))
            next_diff = -10'(DIFF_MAX);
        else
            next_diff = 10'(sum);
    end

    // Within one edge since the close to lock, two edges from the value at lock to lose it
    assign in_window = (diff >= -10'sd1) && (diff <= 10'sd1);
    assign drift     = 11'(diff) - 11'(base);
    assign slipped   = (drift >= 11'sd2) || (drift <= -11'sd2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_count <= '0;
            diff       <= '0;
            base       <= '0;
            steady     <= '0;
            holdoff    <= '0;
            locked     <= 1'b0;
            loss       <= 1'b0;
            ahead      <= 1'b0;
        end else if (!enable) begin
            last_count <= div_count;
            diff       <= '0;
            base       <= '0;
            steady     <= '0;
            holdoff    <= 2'(HOLDOFF);
            locked     <= 1'b0;
            loss       <= 1'b0;
            ahead      <= 1'b0;
        end else if (holdoff != 0) begin
            // The first divided edges after the close take this long to reach the count
            last_count <= div_count;
            holdoff    <= holdoff - 1'b1;
        end else begin
            last_count <= div_count;
            diff       <= next_diff;
            loss       <= 1'b0;

            if (locked) begin
                if (slipped) begin
                    locked <= 1'b0;
                    loss   <= 1'b1;
                    ahead  <= drift > 0;
                end
            end else if (in_window) begin
                if (steady != 9'(LOCK_CYCLES))
                    steady <= steady + 1'b1;
                if (steady == 9'(LOCK_CYCLES - 1)) begin
                    locked <= 1'b1;
                    base   <= diff;
                end
            end else begin
                steady <= '0;
                ahead  <= diff > 0;
            end
        end
    end

endmodule
