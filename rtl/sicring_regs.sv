// Register block

module sicring_regs (
    input  logic       clk,
    input  logic       rst_n,

    // Register port
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    // Overrides
    output logic       band_override,
    output logic [3:0] override_band,
    output logic       override_take,
    output logic       pump_override,
    output logic [3:0] override_pump,

    // Status
    input  logic       locked,
    input  logic       lol,
    input  logic       searched,
    input  logic       cal_fail,
    input  logic [3:0] band_found
);

    localparam logic [3:0] ADDR_BAND   = 4'h0;
    localparam logic [3:0] ADDR_PUMP   = 4'h1;
    localparam logic [3:0] ADDR_STATUS = 4'h2;

    // Write
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_override <= 1'b0;
            override_band <= '0;
            override_take <= 1'b0;
            pump_override <= 1'b0;
            override_pump <= '0;
        end else begin
            override_take <= 1'b0;

            // Setting the band override, or a new code while set, takes effect at once; clearing
            // it leaves the band to the next search
            if (we && addr == ADDR_BAND) begin
                band_override <= wdata[7];
                override_band <= wdata[3:0];
                override_take <= wdata[7] && (!band_override || wdata[3:0] != override_band);
            end
            if (we && addr == ADDR_PUMP) begin
                pump_override <= wdata[7];
                override_pump <= wdata[3:0];
            end
        end
    end

    // Read, one cycle after the address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                ADDR_BAND:   rdata <= {band_override, 3'b000, override_band};
                ADDR_PUMP:   rdata <= {pump_override, 3'b000, override_pump};
                ADDR_STATUS: rdata <= {locked, lol, searched, cal_fail, band_found};
                default:     rdata <= '0;
            endcase
        end
    end

endmodule
