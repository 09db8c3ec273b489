// Toggle pulse synchroniser

module shalor_toggle_sync (
    input  logic source_clock,
    input  logic source_reset_n,
    input  logic source_pulse,
    input  logic destination_clock,
    input  logic destination_reset_n,
    output logic destination_pulse
);

    logic toggle;
    logic synced;
    logic previous;

    // Source toggle
    always_ff @(posedge source_clock or negedge source_reset_n) begin
        if (!source_reset_n) toggle <= 1'b0;
        else if (source_pulse) toggle <= ~toggle;
    end

    // Destination stages
    shalor_sync toggle_sync (
        .clock(destination_clock),
        .reset_n(destination_reset_n),
        .source(toggle),
        .synced(synced)
    );

    // Edge detect
    always_ff @(posedge destination_clock or negedge destination_reset_n) begin
        if (!destination_reset_n) previous <= 1'b0;
        else previous <= synced;
    end

    assign destination_pulse = synced ^ previous;

endmodule
