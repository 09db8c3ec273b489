// Lock detector

module shalor_lock_detector (
    input  logic clock,
    input  logic reset_n,
    input  logic enable,
    input  logic up_wide,
    input  logic dn_wide,
    output logic locked,
    output logic locked_next,
    output logic lock_lost
);

    localparam int LOCK_CYCLES = 64;
    localparam int LOSS_CYCLES = 4;

    logic [1:0] window_synced;
    logic       in_window;
    logic [6:0] inside_count;
    logic [2:0] outside_count;

    // Window flags into ref_clk, reset to outside so that no stale sample counts toward lock
    shalor_sync #(.WIDTH(2), .RESET_VALUE(2'b11)) window_sync (
        .clock(clock),
        .reset_n(reset_n),
        .source({up_wide, dn_wide}),
        .synced(window_synced)
    );

    assign in_window = window_synced == 2'b00;

    // Flag after this edge: lock on the 64th cycle inside, loss on the 4th outside
    assign locked_next = enable && (locked
        ? in_window || outside_count != LOSS_CYCLES[2:0] - 1'b1
        : in_window && inside_count == LOCK_CYCLES[6:0] - 1'b1);

    // Counters and flag, cleared at once by a lost reference through reset_n
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            inside_count  <= '0;
            outside_count <= '0;
            locked    <= 1'b0;
            lock_lost <= 1'b0;
        end else begin
            locked    <= locked_next;
            lock_lost <= locked && !locked_next && enable;

            if (!enable) begin
                inside_count  <= '0;
                outside_count <= '0;
            end else if (!locked) begin
                // Count consecutive cycles inside
                if (!in_window || inside_count == LOCK_CYCLES[6:0] - 1'b1) inside_count <= '0;
                else inside_count <= inside_count + 1'b1;
                outside_count <= '0;
            end else begin
                // Count consecutive cycles outside
                if (in_window || outside_count == LOSS_CYCLES[2:0] - 1'b1) outside_count <= '0;
                else outside_count <= outside_count + 1'b1;
            end
        end
    end

endmodule
