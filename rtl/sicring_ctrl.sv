// sicring control logic

module sicring_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       clk_div,

    output logic [3:0] band,
    output logic [3:0] pump,
    output logic       hold,
    output logic       pdb,
    output logic       div_rstb,

    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    output logic       locked,
    output logic       lol
);

    logic       rst_ref_n;
    logic       rst_div_n;
    logic [7:0] div_count;
    logic       ref_lost;
    logic       ref_back;
    logic       search_start;
    logic       search_stop;
    logic       search_apply;
    logic [3:0] search_band;
    logic       search_done;
    logic [3:0] search_result;
    logic       detect_run;
    logic       detect_locked;
    logic       detect_loss;
    logic       ahead;
    logic       band_override;
    logic [3:0] override_band;
    logic       override_take;
    logic       pump_override;
    logic [3:0] override_pump;
    logic [3:0] band_q;
    logic       hold_q;
    logic       hold_fall;
    logic       div_run;
    logic       lol_q;
    logic       searched;
    logic       cal_fail;
    logic [3:0] band_found;
    logic       lock_q;

    // Resets, one for each clock
    sicring_reset_sync reset_ref (
        .clk       (clk_ref),
        .rst_n     (rst_n),
        .rst_sync_n(rst_ref_n)
    );

    sicring_reset_sync reset_div (
        .clk       (clk_div),
        .rst_n     (rst_n),
        .rst_sync_n(rst_div_n)
    );

    sicring_div_count div_counter (
        .clk_div  (clk_div),
        .rst_div_n(rst_div_n),
        .clk_ref  (clk_ref),
        .rst_ref_n(rst_ref_n),
        .count    (div_count)
    );

    sicring_watchdog watchdog (
        .clk_ref  (clk_ref),
        .rst_ref_n(rst_ref_n),
        .clk_div  (clk_div),
        .rst_div_n(rst_div_n),
        .ref_lost (ref_lost),
        .ref_back (ref_back)
    );

    sicring_band_search search (
        .clk       (clk_ref),
        .rst_n     (rst_ref_n),
        .start     (search_start),
        .stop      (search_stop),
        .div_count (div_count),
        .apply     (search_apply),
        .apply_band(search_band),
        .done      (search_done),
        .result    (search_result)
    );

    sicring_slip_detect detect (
        .clk      (clk_ref),
        .rst_n    (rst_ref_n),
        .enable   (detect_run),
        .div_count(div_count),
        .locked   (detect_locked),
        .loss     (detect_loss),
        .ahead    (ahead)
    );

    sicring_sequencer sequencer (
        .clk          (clk_ref),
        .rst_n        (rst_ref_n),
        .search_start (search_start),
        .search_stop  (search_stop),
        .search_apply (search_apply),
        .search_band  (search_band),
        .search_done  (search_done),
        .search_result(search_result),
        .detect_run   (detect_run),
        .locked       (detect_locked),
        .loss         (detect_loss),
        .ahead        (ahead),
        .ref_back     (ref_back),
        .band_override(band_override),
        .override_band(override_band),
        .override_take(override_take),
        .band         (band_q),
        .hold         (hold_q),
        .pdb          (pdb),
        .div_run      (div_run),
        .lol          (lol_q),
        .searched     (searched),
        .cal_fail     (cal_fail),
        .band_found   (band_found)
    );

    sicring_regs regs (
        .clk          (clk_ref),
        .rst_n        (rst_ref_n),
        .we           (reg_we),
        .addr         (reg_addr),
        .wdata        (reg_wdata),
        .rdata        (reg_rdata),
        .band_override(band_override),
        .override_band(override_band),
        .override_take(override_take),
        .pump_override(pump_override),
        .override_pump(override_pump),
        .locked       (lock_q),
        .lol          (lol_q),
        .searched     (searched),
        .cal_fail     (cal_fail),
        .band_found   (band_found)
    );

    sicring_pump pump_code (
        .clk          (clk_ref),
        .rst_n        (rst_ref_n),
        .band_code    (band_q),
        .pump_override(pump_override),
        .override_pump(override_pump),
        .pump         (pump)
    );

    // Release the divider and HOLD on a falling edge. HOLD clears the PFD, so it falls between
    // reference edges and the next REF edge and its DIV edge are the first pair; it still rises
    // with the band change.
    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            div_rstb  <= 1'b0;
            hold_fall <= 1'b1;
        end else begin
            div_rstb  <= div_run;
            hold_fall <= hold_q;
        end
    end

    // The watchdog acts from the divided clock's domain, as the reference side is frozen
    // while the reference is stopped; holding VCTRL keeps the ring near its band meanwhile.
    assign lock_q = detect_locked & detect_run;
    assign band   = band_q;
    assign hold   = hold_q | hold_fall | ref_lost;
    assign locked = lock_q & ~ref_lost;
    assign lol    = lol_q | ref_lost;

endmodule
