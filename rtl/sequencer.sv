package sequencer_states;

    typedef enum logic [1:0] {
        RELEASING,
        STOPPED,
        RECHARGING,
        RUNNING
    } mode_t;

    typedef enum logic [2:0] {
        P_OPEN,
        P_DISCHARGE,
        P_RELEASED,
        P_GAP_TO_SELECT,
        P_STEP,
        P_HOLD
    } positive_t;

    typedef enum logic [2:0] {
        N_OPEN,
        N_GROUND,
        N_GAP_TO_NEGATIVE,
        N_NEGATIVE
    } negative_t;

endpackage

module sequencer
    import sequencer_states::*;
#(
    parameter logic [7:0] DWELL_MIN = 8'd16,
    // a release from tap_p3 to under 0.3 V took 18 cycles at tt on the limiter
    // bench; 32 leaves room for the slow corners
    parameter logic [7:0] RELEASE_MIN = 8'd32,
    // cycles after run rises before any switch moves toward the pump
    parameter logic [7:0] RECHARGE_CYCLES = 8'd16,
    // Cycles after a negative switch closes before any ground switch closes or any
    // negative switch moves. tap_n1 and tap_n2 droop when an electrode joins tap_n2,
    // and S0's gate and S1's gate shifter run from them. tap_n1 took 23.5 cycles at
    // 5 kHz and 18 at 2 kHz to recover at ss_hot.
    parameter logic [5:0] RECOVERY_WAIT = 6'd32
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       enable,
    input  logic [1:0] target_a,
    input  logic [1:0] target_b,
    input  logic       negative_a,
    input  logic       negative_b,
    input  logic [7:0] dwell,
    input  logic [7:0] release_time,
    output logic       run,
    output logic [3:1] select_a,
    output logic [3:1] select_b,
    output logic       release_a,
    output logic       release_b,
    output logic       ground_a,
    output logic       ground_b,
    output logic       negative_on_a,
    output logic       negative_on_b
);

    mode_t      mode;
    logic       reset_caught;
    logic       reset_sampled;
    logic       follow;
    logic       released_a, released_b;
    logic       recovered;
    logic       negative_done_a, negative_done_b;
    logic [7:0] run_age;

    logic [7:0] dwell_cycles, release_cycles;
    assign dwell_cycles   = (dwell < DWELL_MIN) ? DWELL_MIN : dwell;
    assign release_cycles = (release_time < RELEASE_MIN) ? RELEASE_MIN : release_time;

    // input synchronisers
    logic       enable_sync;
    logic [1:0] target_a_sync, target_b_sync;
    logic       negative_a_sync, negative_b_sync;

    synchroniser #(.WIDTH(1)) sync_enable (
        .clock(clock), .in(enable), .out(enable_sync)
    );
    synchroniser #(.WIDTH(1)) sync_negative_a (
        .clock(clock), .in(negative_a), .out(negative_a_sync)
    );
    synchroniser #(.WIDTH(1)) sync_negative_b (
        .clock(clock), .in(negative_b), .out(negative_b_sync)
    );
    word_synchroniser sync_target_a (
        .clock(clock), .in(target_a), .out(target_a_sync)
    );
    word_synchroniser sync_target_b (
        .clock(clock), .in(target_b), .out(target_b_sync)
    );

    // A reset pulse of any width is caught here and acknowledged only once the mode
    // has left the pump paths, so the whole release runs even after a short pulse.
    // The flops power up at any value, so while reset is caught every state moves
    // toward the release, and no switch closes unless the one it excludes has been
    // open for the whole cycle before.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) reset_caught <= 1'b1;
        else if (reset_sampled && (mode == RELEASING || mode == STOPPED)) reset_caught <= 1'b0;
    end

    always_ff @(posedge clock) reset_sampled <= reset_n;

    // pairs follow their targets only while running
    assign follow = (mode == RUNNING) && !reset_caught;

    // Ground and negative switches close, and negative switches open, only once the
    // negative pump has recovered from both pairs' last negative switch. Both pairs'
    // negative switches may still move on the same edge, because each sink-gate
    // shifter then flips before either electrode draws on tap_n2.
    assign recovered = negative_done_a && negative_done_b;

    // Run and the release of both pairs. The clock keeps running while reset is held,
    // because a stop inside reset could not be told from a flop that powered up
    // stopped.
    always_ff @(posedge clock) begin
        case (mode)
            RELEASING: begin
                run <= 1'b1;
                if (released_a && released_b && !reset_caught) begin
                    if (!enable_sync) begin
                        mode <= STOPPED;
                        run  <= 1'b0;
                    end else if (run_age >= RECHARGE_CYCLES) begin
                        mode <= RUNNING;
                    end else begin
                        mode <= RECHARGING;
                    end
                end
            end
            STOPPED: begin
                if (reset_caught || !(released_a && released_b)) begin
                    mode <= RELEASING;
                    run  <= 1'b1;
                end else if (enable_sync) begin
                    mode <= RECHARGING;
                    run  <= 1'b1;
                end else begin
                    run <= 1'b0;
                end
            end
            RECHARGING: begin
                run <= 1'b1;
                if (!enable_sync || reset_caught) mode <= RELEASING;
                else if (run_age >= RECHARGE_CYCLES) mode <= RUNNING;
            end
            RUNNING: begin
                run <= 1'b1;
                if (!enable_sync || reset_caught) mode <= RELEASING;
            end
            default: begin
                mode <= RELEASING;
                run  <= 1'b1;
            end
        endcase
    end

    // cycles since run rose, for the pump's recharge
    always_ff @(posedge clock) begin
        case (mode)
            RELEASING, RECHARGING, RUNNING: begin
                if (!run) run_age <= 8'd0;
                else if (run_age != 8'hff) run_age <= run_age + 8'd1;
            end
            default: run_age <= 8'd0;
        endcase
    end

    pair_control #(.RECOVERY_WAIT(RECOVERY_WAIT)) pair_a (
        .clock         (clock),
        .clock_running (run),
        .follow        (follow),
        .target        (target_a_sync),
        .negative      (negative_a_sync),
        .dwell_cycles  (dwell_cycles),
        .release_cycles(release_cycles),
        .recovered     (recovered),
        .select        (select_a),
        .release_on    (release_a),
        .ground        (ground_a),
        .negative_on   (negative_on_a),
        .negative_done (negative_done_a),
        .released      (released_a)
    );

    pair_control #(.RECOVERY_WAIT(RECOVERY_WAIT)) pair_b (
        .clock         (clock),
        .clock_running (run),
        .follow        (follow),
        .target        (target_b_sync),
        .negative      (negative_b_sync),
        .dwell_cycles  (dwell_cycles),
        .release_cycles(release_cycles),
        .recovered     (recovered),
        .select        (select_b),
        .release_on    (release_b),
        .ground        (ground_b),
        .negative_on   (negative_on_b),
        .negative_done (negative_done_b),
        .released      (released_b)
    );

endmodule

module synchroniser #(
    parameter int WIDTH = 1
) (
    input  logic             clock,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] meta;

    always_ff @(posedge clock) begin
        meta <= in;
        out  <= meta;
    end

endmodule

// A two-bit word whose bits cross on different edges can read as a value that was
// never asked for (1 to 2 read as 0 or 3), so a new word is taken only once two
// synchronised samples agree.
module word_synchroniser (
    input  logic       clock,
    input  logic [1:0] in,
    output logic [1:0] out
);

    logic [1:0] synced, previous;

    synchroniser #(.WIDTH(2)) sync (
        .clock(clock), .in(in), .out(synced)
    );

    always_ff @(posedge clock) begin
        previous <= synced;
        if (synced == previous) out <= synced;
    end

endmodule

module pair_control
    import sequencer_states::*;
#(
    parameter logic [5:0] RECOVERY_WAIT = 6'd32
) (
    input  logic       clock,
    input  logic       clock_running,
    input  logic       follow,
    input  logic [1:0] target,
    input  logic       negative,
    input  logic [7:0] dwell_cycles,
    input  logic [7:0] release_cycles,
    input  logic       recovered,
    output logic [3:1] select,
    output logic       release_on,
    output logic       ground,
    output logic       negative_on,
    output logic       negative_done,
    output logic       released
);

    positive_t  positive_state;
    negative_t  negative_state;
    logic [1:0] tap;
    logic [7:0] count;
    logic [5:0] negative_age;
    logic [1:0] wanted_tap;
    logic       wanted_negative;
    logic       negative_ready;
    logic       want_select;
    logic       closing_negative;

    assign wanted_tap      = follow ? target : 2'd0;
    assign wanted_negative = follow && negative;

    // the first positive step waits two cycles behind the negative switch
    assign negative_ready = !wanted_negative ||
                            (negative_state == N_NEGATIVE && negative_age >= 6'd2);
    assign want_select    = (wanted_tap != 2'd0) && negative_ready;

    function automatic logic [3:1] thermometer(input logic [1:0] level);
        return (3'b001 << level) - 3'b001;
    endfunction

    assign negative_done = (negative_age >= RECOVERY_WAIT);
    assign released      = (positive_state == P_RELEASED) && (negative_state == N_GROUND);

    // Positive side: thermometer steps, a release before any lower target. P_OPEN is
    // the empty cycle between an open select and the release, and P_GAP_TO_SELECT the
    // one between the release and the first select.
    always_ff @(posedge clock) begin
        case (positive_state)
            P_OPEN: begin
                select <= 3'b000;
                if (clock_running && select == 3'b000) begin
                    positive_state <= P_DISCHARGE;
                    release_on     <= 1'b1;
                    count          <= 8'd1;
                end else begin
                    release_on <= 1'b0;
                end
            end

            P_DISCHARGE: begin
                select <= 3'b000;
                if (select != 3'b000) begin
                    positive_state <= P_OPEN;
                    release_on     <= 1'b0;
                end else if (count >= release_cycles) begin
                    positive_state <= P_RELEASED;
                    release_on     <= 1'b0;
                end else begin
                    release_on <= 1'b1;
                    count      <= count + 8'd1;
                end
            end

            P_RELEASED: begin
                select     <= 3'b000;
                release_on <= 1'b0;
                if (want_select) positive_state <= P_GAP_TO_SELECT;
            end

            // a request withdrawn during the gap closes nothing
            P_GAP_TO_SELECT: begin
                release_on <= 1'b0;
                if (!want_select) begin
                    positive_state <= P_RELEASED;
                    select         <= 3'b000;
                end else if (release_on || select != 3'b000) begin
                    select <= 3'b000;
                end else begin
                    positive_state <= P_STEP;
                    tap            <= 2'd1;
                    select         <= thermometer(2'd1);
                    count          <= 8'd1;
                end
            end

            // a select that does not match its tap opens, as after a power-up
            P_STEP, P_HOLD: begin
                release_on <= 1'b0;
                if (wanted_tap < tap || tap == 2'd0 || release_on || select != thermometer(tap)) begin
                    positive_state <= P_OPEN;
                    select         <= 3'b000;
                    tap            <= 2'd0;
                end else if (positive_state == P_STEP && count < dwell_cycles) begin
                    count <= count + 8'd1;
                end else if (wanted_tap > tap) begin
                    positive_state <= P_STEP;
                    tap            <= tap + 2'd1;
                    select         <= thermometer(tap + 2'd1);
                    count          <= 8'd1;
                end else begin
                    positive_state <= P_HOLD;
                end
            end

            default: begin
                positive_state <= P_OPEN;
                tap            <= 2'd0;
                count          <= 8'd0;
                select         <= 3'b000;
                release_on     <= 1'b0;
            end
        endcase
    end

    // Negative side: an empty cycle between ground and negative both ways. Ground and
    // negative close, and negative opens, only after the negative pump has recovered.
    always_ff @(posedge clock) begin
        case (negative_state)
            N_OPEN: begin
                negative_on <= 1'b0;
                if (clock_running && recovered && !negative_on) begin
                    negative_state <= N_GROUND;
                    ground         <= 1'b1;
                end else begin
                    ground <= 1'b0;
                end
            end

            N_GROUND: begin
                negative_on <= 1'b0;
                if (negative_on) begin
                    negative_state <= N_OPEN;
                    ground         <= 1'b0;
                end else if (wanted_negative) begin
                    negative_state <= N_GAP_TO_NEGATIVE;
                    ground         <= 1'b0;
                end else begin
                    ground <= 1'b1;
                end
            end

            // a request withdrawn during the gap closes nothing
            N_GAP_TO_NEGATIVE: begin
                ground <= 1'b0;
                if (!wanted_negative) begin
                    negative_state <= N_OPEN;
                    negative_on    <= 1'b0;
                end else if (closing_negative) begin
                    negative_state <= N_NEGATIVE;
                    negative_on    <= 1'b1;
                end else begin
                    negative_on <= 1'b0;
                end
            end

            // A switch that is no longer wanted stays closed until the pump has
            // recovered, because its sink-gate shifter cannot flip in a drooped domain.
            N_NEGATIVE: begin
                ground <= 1'b0;
                if (ground || !negative_on || (!wanted_negative && recovered)) begin
                    negative_state <= N_OPEN;
                    negative_on    <= 1'b0;
                end else begin
                    negative_on <= 1'b1;
                end
            end

            default: begin
                negative_state <= N_OPEN;
                ground         <= 1'b0;
                negative_on    <= 1'b0;
            end
        endcase
    end

    assign closing_negative = (negative_state == N_GAP_TO_NEGATIVE) && wanted_negative &&
                              !ground && !negative_on && recovered;

    // Cycles since this pair's negative switch closed. An unused or unknown state
    // counts as a switch just closed.
    always_ff @(posedge clock) begin
        case (negative_state)
            N_OPEN, N_GROUND, N_GAP_TO_NEGATIVE, N_NEGATIVE: begin
                if (closing_negative) negative_age <= 6'd0;
                else if (negative_age != 6'd63) negative_age <= negative_age + 6'd1;
            end
            default: negative_age <= 6'd0;
        endcase
    end

endmodule
