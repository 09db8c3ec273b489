// APB registers

module shalor_apb (
    input  logic        pclk,
    input  logic        reset_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        ref_lost,
    input  logic        lock_lost,
    input  logic [1:0]  fail_cause,
    input  logic [3:0]  state,
    input  logic [5:0]  band_found,
    input  logic [9:0]  last_count,
    input  logic        select_request,
    input  logic        enable_echo,
    output logic        select_done,
    output logic        enable,
    output logic        bias_en,
    output logic [1:0]  postdiv_sel,
    output logic        sel_req,
    output logic        restart,
    output logic        band_force,
    output logic [5:0]  force_code
);

    // Offsets
    localparam logic [7:0] CTRL   = 8'h00;
    localparam logic [7:0] STATUS = 8'h04;
    localparam logic [7:0] BAND   = 8'h08;
    localparam logic [7:0] ID     = 8'h0C;

    localparam logic [31:0] IDENTITY = 32'h5348_4C01;
    localparam logic [3:0]  BIAS_OFF_CYCLES = 4'd8;

    logic access;
    logic mapped;
    logic bad_select;
    logic write_ctrl;
    logic write_status;
    logic select_change;
    logic control_enable;
    logic disable_pending;
    logic disable_pending_next;
    logic ref_lost_seen;
    logic lock_lost_sticky;
    logic ref_lost_sticky;
    logic [3:0] bias_off_count;

    // Decode
    assign access = psel && penable;
    assign mapped = paddr == CTRL || paddr == STATUS || paddr == BAND || paddr == ID;
    assign bad_select = pwrite && paddr == CTRL && pwdata[5:4] == 2'd3;
    assign write_ctrl = access && pwrite && paddr == CTRL && !bad_select;
    assign write_status = access && pwrite && paddr == STATUS;
    assign select_change = write_ctrl && pwdata[5:4] != postdiv_sel;

    assign pready = 1'b1;
    assign pslverr = access && (!mapped || bad_select);

    // Read data
    always_comb begin
        case (paddr)
            CTRL:    prdata = {10'd0, force_code, 3'd0, band_force, 6'd0, postdiv_sel, 3'd0,
                               control_enable};
            STATUS:  prdata = {18'd0, fail_cause, state, 2'd0, ref_lost_sticky, lock_lost_sticky,
                               ref_lost, cal_fail, cal_done, locked};
            BAND:    prdata = {6'd0, last_count, 10'd0, band_found};
            ID:      prdata = IDENTITY;
            default: prdata = '0;
        endcase
    end

    // Hold a disable until the reference domain has acted on it
    always_comb begin
        if (write_ctrl && !pwdata[0]) disable_pending_next = 1'b1;
        else if (!enable_echo) disable_pending_next = 1'b0;
        else disable_pending_next = disable_pending;
    end

    // Control register
    always_ff @(posedge pclk or negedge reset_n) begin
        if (!reset_n) begin
            control_enable  <= 1'b0;
            enable          <= 1'b0;
            disable_pending <= 1'b0;
            postdiv_sel <= 2'd0;
            sel_req     <= 1'b0;
            select_done <= 1'b0;
            restart     <= 1'b0;
            band_force  <= 1'b0;
            force_code  <= 6'd32;
        end else begin
            restart     <= 1'b0;
            select_done <= 1'b0;

            // Keep the enable low towards the reference domain while a disable is pending, so
            // that a quick re-enable cannot raise out_en before the select reload
            disable_pending <= disable_pending_next;
            enable <= (write_ctrl ? pwdata[0] : control_enable) && !disable_pending_next;

            if (write_ctrl) begin
                control_enable <= pwdata[0];
                band_force <= pwdata[12];
                force_code <= pwdata[21:16];
                restart    <= pwdata[8];
            end

            // Flip sel_req once for a change, a sequencer request or both on one edge, and
            // acknowledge every request, since the sequencer waits for it
            if (select_change) postdiv_sel <= pwdata[5:4];
            if (select_change || select_request) sel_req <= ~sel_req;
            if (select_request) select_done <= 1'b1;
        end
    end

    // Hold the bias 8 cycles after disable, so the post-divider closes its gates on a running clock
    always_ff @(posedge pclk or negedge reset_n) begin
        if (!reset_n) begin
            bias_en        <= 1'b0;
            bias_off_count <= '0;
        end else if (write_ctrl ? pwdata[0] : control_enable) begin
            bias_en        <= 1'b1;
            bias_off_count <= '0;
        end else if (bias_en) begin
            if (bias_off_count == BIAS_OFF_CYCLES) bias_en <= 1'b0;
            bias_off_count <= bias_off_count + 1'b1;
        end
    end

    // Sticky flags, write 1 to clear
    always_ff @(posedge pclk or negedge reset_n) begin
        if (!reset_n) begin
            ref_lost_seen    <= 1'b0;
            lock_lost_sticky <= 1'b0;
            ref_lost_sticky  <= 1'b0;
        end else begin
            ref_lost_seen <= ref_lost;

            if (lock_lost) lock_lost_sticky <= 1'b1;
            else if (write_status && pwdata[4]) lock_lost_sticky <= 1'b0;

            if (ref_lost && !ref_lost_seen) ref_lost_sticky <= 1'b1;
            else if (write_status && pwdata[5]) ref_lost_sticky <= 1'b0;
        end
    end

endmodule
