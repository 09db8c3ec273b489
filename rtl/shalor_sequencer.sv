// Start-up sequencer and band search

module shalor_sequencer (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        output_reset_n,
    input  logic        enable,
    input  logic        restart,
    input  logic        band_force,
    input  logic [5:0]  force_code,
    input  logic [11:0] divider_count,
    input  logic        reference_lost,
    input  logic        loss,
    input  logic        locked,
    input  logic        locked_next,
    input  logic        lock_lost,
    input  logic        select_done,
    output logic [5:0]  band,
    output logic        precharge,
    output logic        pump_enable,
    output logic        detector_enable,
    output logic        output_enable,
    output logic        select_request,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [1:0]  fail_cause,
    output logic [3:0]  state,
    output logic [5:0]  band_found,
    output logic [9:0]  last_count
);

    // States
    localparam logic [3:0] OFF      = 4'd0;
    localparam logic [3:0] WAIT     = 4'd1;
    localparam logic [3:0] BIAS     = 4'd2;
    localparam logic [3:0] SETTLE   = 4'd3;
    localparam logic [3:0] COUNT    = 4'd4;
    localparam logic [3:0] HOLD     = 4'd5;
    localparam logic [3:0] ACQUIRE  = 4'd6;
    localparam logic [3:0] SELECT   = 4'd7;
    localparam logic [3:0] LOCKED   = 4'd8;
    localparam logic [3:0] LATE     = 4'd9;
    localparam logic [3:0] RELOCK   = 4'd10;
    localparam logic [3:0] FAIL     = 4'd11;

    // Cycle counts
    localparam logic [11:0] BIAS_CYCLES     = 12'd128;
    localparam logic [11:0] SETTLE_CYCLES   = 12'd8;
    localparam logic [11:0] SEARCH_CYCLES   = 12'd256;
    localparam logic [11:0] FINAL_CYCLES    = 12'd512;
    localparam logic [11:0] ACQUIRE_CYCLES  = 12'd1024;
    localparam logic [11:0] SELECT_CYCLES   = 12'd4;
    localparam logic [12:0] EARLY_CYCLES    = 13'd4096;
    localparam logic [11:0] FINAL_LOW       = 12'd510;
    localparam logic [11:0] FINAL_HIGH      = 12'd515;
    localparam logic [3:0]  RESTART_LIMIT   = 4'd9;
    localparam logic [5:0]  MIDDLE_BAND     = 6'd32;

    // Causes of cal_fail
    localparam logic [1:0] NO_FAILURE     = 2'd0;
    localparam logic [1:0] FINAL_COUNT    = 2'd1;
    localparam logic [1:0] NINTH_RESTART  = 2'd2;
    localparam logic [1:0] SECOND_ATTEMPT = 2'd3;

    logic [11:0] timer;
    logic [12:0] since_lock;
    logic [11:0] window_start;
    logic [11:0] window_count;
    logic [2:0]  search_bit;
    logic        final_window;
    logic        attempt;
    logic [3:0]  restarts;
    logic        select_waiting;
    logic        calibrating;
    logic        closed_loop;
    logic        select_finished;
    logic [5:0]  kept;

    assign window_count = divider_count - window_start;
    assign calibrating = state == WAIT || state == BIAS || state == SETTLE || state == COUNT
                         || state == HOLD;
    assign closed_loop = state == ACQUIRE || state == SELECT || state == LOCKED || state == LATE
                         || state == RELOCK;
    assign select_finished = state == SELECT && !select_waiting
                             && timer == SELECT_CYCLES - 1'b1;

    // Keep the trial bit when the oscillator is still at or above target
    assign kept = window_count >= SEARCH_CYCLES ? band : band & ~(6'd1 << search_bit);

    // Loop controls from flops, since the change from SELECT to LOCKED flips all four state bits
    // and a decode of them could glitch. Each follows the state one reference cycle later.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            precharge       <= 1'b1;
            pump_enable     <= 1'b0;
            detector_enable <= 1'b0;
        end else begin
            precharge       <= !closed_loop;
            pump_enable     <= closed_loop;
            detector_enable <= closed_loop;
        end
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state          <= OFF;
            band           <= MIDDLE_BAND;
            timer          <= '0;
            since_lock     <= '0;
            window_start   <= '0;
            search_bit     <= 3'd5;
            final_window   <= 1'b0;
            attempt        <= 1'b0;
            restarts       <= '0;
            select_waiting <= 1'b0;
            select_request <= 1'b0;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
            fail_cause     <= NO_FAILURE;
            band_found     <= '0;
            last_count     <= '0;
        end else begin
            select_request <= 1'b0;
            timer <= timer + 1'b1;
            if (since_lock != EARLY_CYCLES) since_lock <= since_lock + 1'b1;

            if (!enable) begin
                // Disabled
                state      <= OFF;
                band       <= MIDDLE_BAND;
                cal_done   <= 1'b0;
                cal_fail   <= 1'b0;
                fail_cause <= NO_FAILURE;
            end else if (state == OFF || restart) begin
                // Fresh calibration
                state      <= WAIT;
                band       <= MIDDLE_BAND;
                attempt    <= 1'b0;
                restarts   <= '0;
                cal_done   <= 1'b0;
                cal_fail   <= 1'b0;
                fail_cause <= NO_FAILURE;
            end else if (calibrating && loss && restarts == RESTART_LIMIT - 1'b1) begin
                // Ninth reference loss in one calibration
                state      <= FAIL;
                cal_fail   <= 1'b1;
                fail_cause <= NINTH_RESTART;
            end else if (closed_loop && reference_lost && state != RELOCK) begin
                // Hold the band and voltage while the reference is away
                state <= RELOCK;
                timer <= '0;
            end else if (calibrating && reference_lost && state != HOLD) begin
                // Discard the count in progress
                state <= HOLD;
                if (loss) restarts <= restarts + 1'b1;
            end else begin
                if (calibrating && loss) restarts <= restarts + 1'b1;

                case (state)
                    WAIT, HOLD: begin
                        // Start the search once the reference is back
                        if (!reference_lost) begin
                            state <= BIAS;
                            band  <= MIDDLE_BAND;
                            timer <= '0;
                        end
                    end

                    BIAS: begin
                        if (timer == BIAS_CYCLES - 1'b1) begin
                            timer <= '0;

                            // A forced band skips the search but not the final count
                            state <= SETTLE;
                            if (band_force) begin
                                band         <= force_code;
                                final_window <= 1'b1;
                            end else begin
                                band         <= MIDDLE_BAND;
                                search_bit   <= 3'd5;
                                final_window <= 1'b0;
                            end
                        end
                    end

                    SETTLE: begin
                        if (timer == SETTLE_CYCLES - 1'b1) begin
                            state        <= COUNT;
                            timer        <= '0;
                            window_start <= divider_count;
                        end
                    end

                    COUNT: begin
                        if (!final_window && timer == SEARCH_CYCLES - 1'b1) begin
                            // Next trial bit, or the final window
                            state <= SETTLE;
                            timer <= '0;
                            if (search_bit == 3'd0) begin
                                band         <= kept;
                                final_window <= 1'b1;
                            end else begin
                                band       <= kept | (6'd1 << (search_bit - 1'b1));
                                search_bit <= search_bit - 1'b1;
                            end
                        end else if (final_window && timer == FINAL_CYCLES - 1'b1) begin
                            // Accept 3.977 to 4.031 GHz
                            last_count <= window_count > 12'd1023 ? 10'd1023 : window_count[9:0];
                            band_found <= band;
                            timer      <= '0;
                            if (window_count >= FINAL_LOW && window_count <= FINAL_HIGH) begin
                                state    <= ACQUIRE;
                                cal_done <= 1'b1;
                            end else begin
                                state      <= FAIL;
                                cal_fail   <= 1'b1;
                                fail_cause <= FINAL_COUNT;
                            end
                        end
                    end

                    ACQUIRE: begin
                        if (locked) begin
                            state          <= SELECT;
                            select_waiting <= 1'b1;
                            select_request <= 1'b1;
                            since_lock     <= '0;
                        end else if (timer == ACQUIRE_CYCLES - 1'b1) begin
                            // First-lock timeout
                            if (attempt) begin
                                state      <= FAIL;
                                cal_fail   <= 1'b1;
                                fail_cause <= SECOND_ATTEMPT;
                            end else begin
                                state    <= BIAS;
                                band     <= MIDDLE_BAND;
                                timer    <= '0;
                                attempt  <= 1'b1;
                                restarts <= '0;
                                cal_done <= 1'b0;
                            end
                        end
                    end

                    SELECT, LOCKED: begin
                        if (lock_lost) begin
                            timer <= '0;
                            if (since_lock != EARLY_CYCLES) begin
                                // Early loss of lock
                                if (attempt) begin
                                    state      <= FAIL;
                                    cal_fail   <= 1'b1;
                                    fail_cause <= SECOND_ATTEMPT;
                                end else begin
                                    state    <= BIAS;
                                    band     <= MIDDLE_BAND;
                                    attempt  <= 1'b1;
                                    restarts <= '0;
                                    cal_done <= 1'b0;
                                end
                            end else begin
                                // Late loss of lock
                                state <= LATE;
                            end
                        end else if (state == SELECT) begin
                            // Reload the select, then wait 4 cycles
                            if (select_waiting) begin
                                timer <= '0;
                                if (select_done) select_waiting <= 1'b0;
                            end else if (select_finished) begin
                                state <= LOCKED;
                            end
                        end else if (since_lock == EARLY_CYCLES) begin
                            // Lock held past 4096 cycles clears the attempt
                            attempt <= 1'b0;
                        end
                    end

                    LATE, RELOCK: begin
                        if (state == RELOCK && reference_lost) begin
                            timer <= '0;
                        end else if (locked) begin
                            state          <= SELECT;
                            select_waiting <= 1'b1;
                            select_request <= 1'b1;
                            since_lock     <= '0;
                        end else if (timer == ACQUIRE_CYCLES - 1'b1) begin
                            // No lock from the held band, so calibrate with attempts anew
                            state    <= BIAS;
                            band     <= MIDDLE_BAND;
                            timer    <= '0;
                            attempt  <= 1'b0;
                            restarts <= '0;
                            cal_done <= 1'b0;
                        end
                    end

                    default: begin
                        // Failed until disabled or restarted
                        state <= FAIL;
                    end
                endcase
            end
        end
    end

    // Output enable, cleared at once by a lost reference through output_reset_n. It falls on the
    // edge where the lock detector's flag falls, which it reads before that edge from the detector
    // itself, so out_en needs no gate with the flag. The detector shares output_reset_n.
    always_ff @(posedge clock or negedge output_reset_n) begin
        if (!output_reset_n) output_enable <= 1'b0;
        else if (!locked_next)
            output_enable <= 1'b0;
        else if (select_finished && locked && enable && !restart && !reference_lost)
            output_enable <= 1'b1;
        else if (state != LOCKED || !locked || !enable || restart || reference_lost)
            output_enable <= 1'b0;
    end

endmodule
