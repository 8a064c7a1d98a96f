// Pump code

module sicring_pump (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] band_code,
    input  logic       pump_override,
    input  logic [3:0] override_pump,
    output logic [3:0] pump
);

    `include "pump_table.svh"

    // Take the band's table entry unless overridden
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            pump <= '0;
        else
            pump <= pump_override ? override_pump : pump_for_band(band_code);
    end

endmodule
