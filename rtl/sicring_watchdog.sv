// Reference watchdog

module sicring_watchdog #(
    parameter int STALL_CYCLES = 8
) (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic clk_div,
    input  logic rst_div_n,
    output logic ref_lost,
    output logic ref_back
);

    localparam int SEEN_LATE = 3;

    logic [1:0] ref_count;
    logic [1:0] count_div;
    logic [1:0] count_last;
    logic       lost_ref;
    logic       lost_ack;
    logic       ack_div;
    logic [3:0] stall;

    // Count reference edges in Gray code. A lone toggle would alias: sampled once a reference
    // period near its own edges, it can read the same level for many divided cycles.
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            ref_count <= '0;
        else
            ref_count <= {ref_count[0], ~ref_count[1]};
    end

    sicring_sync #(.WIDTH(2)) sync_count (
        .clk  (clk_div),
        .rst_n(rst_div_n),
        .d    (ref_count),
        .q    (count_div)
    );

    sicring_sync sync_ack (
        .clk  (clk_div),
        .rst_n(rst_div_n),
        .d    (lost_ack),
        .q    (ack_div)
    );

    // Count divided cycles with no reference edge
    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            count_last <= '0;
            stall      <= '0;
            ref_lost   <= 1'b0;
        end else begin
            count_last <= count_div;
            if (count_div != count_last)
                stall <= '0;
            else if (stall != 4'(STALL_CYCLES))
                stall <= stall + 1'b1;

            // The synchroniser and the comparison see a reference edge three divided cycles
            // late, so the flag rises at a stall of five. It stays up until the reference side
            // has seen it, however long the stop lasted.
            if (ack_div)
                ref_lost <= 1'b0;
            else if (stall == 4'(STALL_CYCLES - SEEN_LATE))
                ref_lost <= 1'b1;
        end
    end

    // Acknowledge on the reference
    sicring_sync sync_lost (
        .clk  (clk_ref),
        .rst_n(rst_ref_n),
        .d    (ref_lost),
        .q    (lost_ref)
    );

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            lost_ack <= 1'b0;
        else
            lost_ack <= lost_ref;
    end

    assign ref_back = lost_ref & ~lost_ack;

endmodule
