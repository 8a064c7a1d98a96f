// Divided clock count across domains

module sicring_div_count #(
    parameter int WIDTH = 8
) (
    input  logic             clk_div,
    input  logic             rst_div_n,
    input  logic             clk_ref,
    input  logic             rst_ref_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_ref;

    function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
        to_binary[WIDTH-1] = code[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            to_binary[i] = to_binary[i+1] ^ code[i];
    endfunction

    // Count divided edges, Gray coded
    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // Synchronise on the reference's falling edge. A locked loop aligns the divided edges with
    // the rising edges, so the count is then never sampled while it changes, and each divided
    // edge is counted against its nearest reference edge.
    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_meta <= '0;
            gray_ref  <= '0;
        end else begin
            gray_meta <= gray;
            gray_ref  <= gray_meta;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            count <= '0;
        else
            count <= to_binary(gray_ref);
    end

endmodule
