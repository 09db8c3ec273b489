// Shalor control logic

module shalor_ctrl (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        up_wide,
    input  logic        dn_wide,
    output logic [5:0]  band,
    output logic        bias_en,
    output logic        precharge,
    output logic        pump_en,
    output logic        out_en,
    output logic [1:0]  postdiv_sel,
    output logic        sel_req,
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr
);

    logic        pclk_reset_n;
    logic        ref_reset_n;
    logic        div_reset_n;
    logic        lost_reset_n;
    logic        divider_clock;

    logic        ref_lost;
    logic        loss;
    logic        reference_edge;
    logic [11:0] divider_count;

    logic        enable;
    logic        enable_ref;
    logic        enable_acted;
    logic        enable_echo;
    logic        restart;
    logic        restart_ref;
    logic        band_force;
    logic        band_force_ref;
    logic [5:0]  force_code;
    logic [5:0]  force_code_ref;
    logic        loss_ref;

    logic        locked;
    logic        locked_next;
    logic        lock_lost;
    logic        ref_lost_ref;
    logic        locked_ref;
    logic        lock_lost_ref;
    logic        detector_enable;
    logic        pump_enable;
    logic        output_enable;
    logic        select_request;
    logic        select_request_pclk;
    logic        select_done;
    logic        select_done_ref;
    logic        cal_done;
    logic        cal_fail;
    logic [1:0]  fail_cause;
    logic [3:0]  state;
    logic [5:0]  band_found;
    logic [9:0]  last_count;

    logic [2:0]  flags_pclk;
    logic        ref_lost_pclk;
    logic        lock_lost_pclk;
    logic [21:0] snapshot_pclk;

    // Run the div_clk domain on the falling edge, half a period from the reference edge in lock
    assign divider_clock = ~div_clk;

    // Domain resets
    shalor_reset_sync pclk_reset (.clock(pclk), .clear_n(presetn), .reset_n(pclk_reset_n));
    shalor_reset_sync ref_reset (.clock(ref_clk), .clear_n(presetn), .reset_n(ref_reset_n));
    shalor_reset_sync div_reset (.clock(divider_clock), .clear_n(presetn), .reset_n(div_reset_n));

    // Clear the lock state at once on a lost reference, release it on ref_clk
    shalor_reset_sync lost_reset (
        .clock(ref_clk),
        .clear_n(presetn && !ref_lost),
        .reset_n(lost_reset_n)
    );

    // Reference edges into the divider domain
    shalor_toggle_sync reference_crossing (
        .source_clock(ref_clk),
        .source_reset_n(ref_reset_n),
        .source_pulse(1'b1),
        .destination_clock(divider_clock),
        .destination_reset_n(div_reset_n),
        .destination_pulse(reference_edge)
    );

    shalor_watchdog watchdog (
        .clock(divider_clock),
        .reset_n(div_reset_n),
        .reference_edge(reference_edge),
        .ref_lost(ref_lost),
        .loss(loss)
    );

    shalor_toggle_sync loss_crossing (
        .source_clock(divider_clock),
        .source_reset_n(div_reset_n),
        .source_pulse(loss),
        .destination_clock(ref_clk),
        .destination_reset_n(ref_reset_n),
        .destination_pulse(loss_ref)
    );

    // Divider cycles for the band search
    shalor_gray_counter #(.WIDTH(12)) divider_counter (
        .source_clock(divider_clock),
        .source_reset_n(div_reset_n),
        .destination_clock(ref_clk),
        .destination_reset_n(ref_reset_n),
        .count(divider_count)
    );

    // Enable into ref_clk
    shalor_sync control_sync (
        .clock(ref_clk),
        .reset_n(ref_reset_n),
        .source(enable),
        .synced(enable_ref)
    );

    // Carry band_force and its code as one field. The sequencer latches it as its bias wait
    // ends, so a write during the wait is either wholly in or wholly out.
    shalor_handshake #(.WIDTH(7)) force_crossing (
        .source_clock(pclk),
        .source_reset_n(pclk_reset_n),
        .source_data({band_force, force_code}),
        .destination_clock(ref_clk),
        .destination_reset_n(ref_reset_n),
        .destination_data({band_force_ref, force_code_ref})
    );

    // Echo the enable on the edge where the sequencer acts on it
    always_ff @(posedge ref_clk or negedge ref_reset_n) begin
        if (!ref_reset_n) enable_acted <= 1'b0;
        else enable_acted <= enable_ref;
    end

    shalor_sync enable_echo_sync (
        .clock(pclk),
        .reset_n(pclk_reset_n),
        .source(enable_acted),
        .synced(enable_echo)
    );

    shalor_toggle_sync restart_crossing (
        .source_clock(pclk),
        .source_reset_n(pclk_reset_n),
        .source_pulse(restart),
        .destination_clock(ref_clk),
        .destination_reset_n(ref_reset_n),
        .destination_pulse(restart_ref)
    );

    shalor_lock_detector lock_detector (
        .clock(ref_clk),
        .reset_n(lost_reset_n),
        .enable(detector_enable),
        .up_wide(up_wide),
        .dn_wide(dn_wide),
        .locked(locked),
        .locked_next(locked_next),
        .lock_lost(lock_lost)
    );

    // Lost reference and lock flags for the sequencer. A lost reference clears the lock flags
    // at once, so the sequencer reads copies clocked on ref_clk, which keeps every bit of its
    // state on the same side of the clear.
    shalor_sync reference_lost_sync (
        .clock(ref_clk),
        .reset_n(ref_reset_n),
        .source(ref_lost),
        .synced(ref_lost_ref)
    );

    shalor_sync #(.WIDTH(2)) lock_sync (
        .clock(ref_clk),
        .reset_n(ref_reset_n),
        .source({locked, lock_lost}),
        .synced({locked_ref, lock_lost_ref})
    );

    shalor_sequencer sequencer (
        .clock(ref_clk),
        .reset_n(ref_reset_n),
        .output_reset_n(lost_reset_n),
        .enable(enable_ref),
        .restart(restart_ref),
        .band_force(band_force_ref),
        .force_code(force_code_ref),
        .divider_count(divider_count),
        .reference_lost(ref_lost_ref),
        .loss(loss_ref),
        .locked(locked_ref),
        .locked_next(locked_next),
        .lock_lost(lock_lost_ref),
        .select_done(select_done_ref),
        .band(band),
        .precharge(precharge),
        .pump_enable(pump_enable),
        .detector_enable(detector_enable),
        .output_enable(output_enable),
        .select_request(select_request),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .fail_cause(fail_cause),
        .state(state),
        .band_found(band_found),
        .last_count(last_count)
    );

    // Select reload handshake
    shalor_toggle_sync select_request_crossing (
        .source_clock(ref_clk),
        .source_reset_n(ref_reset_n),
        .source_pulse(select_request),
        .destination_clock(pclk),
        .destination_reset_n(pclk_reset_n),
        .destination_pulse(select_request_pclk)
    );

    shalor_toggle_sync select_done_crossing (
        .source_clock(pclk),
        .source_reset_n(pclk_reset_n),
        .source_pulse(select_done),
        .destination_clock(ref_clk),
        .destination_reset_n(ref_reset_n),
        .destination_pulse(select_done_ref)
    );

    // Status into pclk
    shalor_sync #(.WIDTH(3)) flag_sync (
        .clock(pclk),
        .reset_n(pclk_reset_n),
        .source({locked, cal_done, cal_fail}),
        .synced(flags_pclk)
    );

    shalor_sync ref_lost_sync (
        .clock(pclk),
        .reset_n(pclk_reset_n),
        .source(ref_lost),
        .synced(ref_lost_pclk)
    );

    shalor_toggle_sync lock_lost_crossing (
        .source_clock(ref_clk),
        .source_reset_n(ref_reset_n),
        .source_pulse(lock_lost),
        .destination_clock(pclk),
        .destination_reset_n(pclk_reset_n),
        .destination_pulse(lock_lost_pclk)
    );

    shalor_handshake #(.WIDTH(22)) snapshot_crossing (
        .source_clock(ref_clk),
        .source_reset_n(ref_reset_n),
        .source_data({fail_cause, state, band_found, last_count}),
        .destination_clock(pclk),
        .destination_reset_n(pclk_reset_n),
        .destination_data(snapshot_pclk)
    );

    shalor_apb registers (
        .pclk(pclk),
        .reset_n(pclk_reset_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .locked(flags_pclk[2]),
        .cal_done(flags_pclk[1]),
        .cal_fail(flags_pclk[0]),
        .ref_lost(ref_lost_pclk),
        .lock_lost(lock_lost_pclk),
        .fail_cause(snapshot_pclk[21:20]),
        .state(snapshot_pclk[19:16]),
        .band_found(snapshot_pclk[15:10]),
        .last_count(snapshot_pclk[9:0]),
        .select_request(select_request_pclk),
        .enable_echo(enable_echo),
        .select_done(select_done),
        .enable(enable),
        .bias_en(bias_en),
        .postdiv_sel(postdiv_sel),
        .sel_req(sel_req),
        .restart(restart),
        .band_force(band_force),
        .force_code(force_code)
    );

    // Gate the pump and output at once on a lost reference or a disable
    assign pump_en = pump_enable && !ref_lost;
    assign out_en = output_enable && enable && !ref_lost;

endmodule
