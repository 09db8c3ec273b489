// Reset synchroniser

module shalor_reset_sync (
    input  logic clock,
    input  logic clear_n,
    output logic reset_n
);

    logic first;

    // Assert at once, release on the second clock edge
    always_ff @(posedge clock or negedge clear_n) begin
        if (!clear_n) begin
            first   <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            first   <= 1'b1;
            reset_n <= first;
        end
    end

endmodule
