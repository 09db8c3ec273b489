// Reference watchdog

module shalor_watchdog (
    input  logic clock,
    input  logic reset_n,
    input  logic reference_edge,
    output logic ref_lost,
    output logic loss
);

    localparam int MISSING_LIMIT = 4;
    localparam int RETURN_LIMIT = 4;

    logic [2:0] missing;
    logic [2:0] returning;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            missing   <= '0;
            returning <= '0;
            ref_lost  <= 1'b0;
            loss      <= 1'b0;
        end else begin
            loss <= 1'b0;

            // Count divider cycles without a reference edge
            if (reference_edge) missing <= '0;
            else if (missing != MISSING_LIMIT[2:0]) missing <= missing + 1'b1;

            // Set on the fourth empty cycle
            if (!ref_lost && !reference_edge && missing == MISSING_LIMIT[2:0] - 1'b1) begin
                ref_lost  <= 1'b1;
                loss      <= 1'b1;
                returning <= '0;
            end

            // Clear on the fourth returning edge. Gaps between returning edges do not restart
            // the count, so a slow reference clears and trips again and each trip is seen.
            if (ref_lost && reference_edge) begin
                if (returning == RETURN_LIMIT[2:0] - 1'b1) begin
                    ref_lost  <= 1'b0;
                    returning <= '0;
                end else begin
                    returning <= returning + 1'b1;
                end
            end
        end
    end

endmodule
