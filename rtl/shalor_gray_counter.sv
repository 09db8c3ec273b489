// Gray-coded divider counter

module shalor_gray_counter #(
    parameter int WIDTH = 12
) (
    input  logic             source_clock,
    input  logic             source_reset_n,
    input  logic             destination_clock,
    input  logic             destination_reset_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_synced;

    // Count source cycles in binary and Gray
    always_ff @(posedge source_clock or negedge source_reset_n) begin
        if (!source_reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    shalor_sync #(.WIDTH(WIDTH)) gray_sync (
        .clock(destination_clock),
        .reset_n(destination_reset_n),
        .source(gray),
        .synced(gray_synced)
    );

    // Convert back to binary
    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : convert
        assign count[bit_index] = ^gray_synced[WIDTH-1:bit_index];
    end

endmodule
