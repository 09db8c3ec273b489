// Two-flop synchroniser

module shalor_sync #(
    parameter int WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] source,
    output logic [WIDTH-1:0] synced
);

    logic [WIDTH-1:0] first;

    // Two stages
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            first  <= RESET_VALUE;
            synced <= RESET_VALUE;
        end else begin
            first  <= source;
            synced <= first;
        end
    end

endmodule
