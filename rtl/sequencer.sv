module sequencer #(
    parameter logic [7:0] DWELL_MIN = 8'd16,
    // a release from tap_p3 to under 0.3 V took 18 cycles at tt on the limiter
    // bench; 32 leaves room for the slow corners, which are not yet simulated
    parameter logic [7:0] RELEASE_MIN = 8'd32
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

    typedef enum logic [1:0] {
        CLEARING,
        RUNNING,
        RELEASING,
        STOPPED
    } mode_t;

    mode_t mode;
    logic  released_a, released_b;
    logic  follow;

    logic [7:0] dwell_cycles, release_cycles;
    assign dwell_cycles   = (dwell < DWELL_MIN) ? DWELL_MIN : dwell;
    assign release_cycles = (release_time < RELEASE_MIN) ? RELEASE_MIN : release_time;

    // pairs follow their targets only while running, else they release
    assign follow = (mode == RUNNING);

    // run and release of both pairs
    always_ff @(posedge clock) begin
        if (!reset_n) begin
            mode <= CLEARING;
            run  <= 1'b0;
        end else begin
            case (mode)
                CLEARING, RELEASING: begin
                    run <= 1'b1;
                    if (released_a && released_b && run) begin
                        if (enable) mode <= RUNNING;
                        else mode <= STOPPED;
                        run <= enable;
                    end
                end
                RUNNING: begin
                    run <= 1'b1;
                    if (!enable) mode <= RELEASING;
                end
                STOPPED: begin
                    run <= enable;
                    if (enable) mode <= RUNNING;
                end
                default: begin
                    mode <= CLEARING;
                    run  <= 1'b0;
                end
            endcase
        end
    end

    pair_control pair_a (
        .clock         (clock),
        .reset_n       (reset_n),
        .clock_running (run),
        .follow        (follow),
        .target        (target_a),
        .negative      (negative_a),
        .dwell_cycles  (dwell_cycles),
        .release_cycles(release_cycles),
        .select        (select_a),
        .release_on    (release_a),
        .ground        (ground_a),
        .negative_on   (negative_on_a),
        .released      (released_a)
    );

    pair_control pair_b (
        .clock         (clock),
        .reset_n       (reset_n),
        .clock_running (run),
        .follow        (follow),
        .target        (target_b),
        .negative      (negative_b),
        .dwell_cycles  (dwell_cycles),
        .release_cycles(release_cycles),
        .select        (select_b),
        .release_on    (release_b),
        .ground        (ground_b),
        .negative_on   (negative_on_b),
        .released      (released_b)
    );

endmodule

module pair_control (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       clock_running,
    input  logic       follow,
    input  logic [1:0] target,
    input  logic       negative,
    input  logic [7:0] dwell_cycles,
    input  logic [7:0] release_cycles,
    output logic [3:1] select,
    output logic       release_on,
    output logic       ground,
    output logic       negative_on,
    output logic       released
);

    typedef enum logic [2:0] {
        P_OPEN,
        P_GAP_TO_RELEASE,
        P_DISCHARGE,
        P_RELEASED,
        P_GAP_TO_SELECT,
        P_STEP,
        P_HOLD
    } positive_t;

    typedef enum logic [2:0] {
        N_OPEN,
        N_GAP_TO_GROUND,
        N_GROUND,
        N_GAP_TO_NEGATIVE,
        N_NEGATIVE
    } negative_t;

    positive_t  positive_state;
    negative_t  negative_state;
    logic [1:0] tap;
    logic [7:0] count;
    logic [1:0] negative_age;
    logic [1:0] wanted_tap;
    logic       wanted_negative;
    logic       negative_ready;

    assign wanted_tap      = follow ? target : 2'd0;
    assign wanted_negative = follow && negative;

    // the first positive step waits two cycles behind the negative switch
    assign negative_ready = !wanted_negative ||
                            (negative_state == N_NEGATIVE && negative_age == 2'd2);

    assign released = (positive_state == P_RELEASED) && (negative_state == N_GROUND);

    // positive side: thermometer steps, release before any lower target
    always_ff @(posedge clock) begin
        if (!reset_n) begin
            positive_state <= P_OPEN;
            tap            <= 2'd0;
            count          <= 8'd0;
            select         <= 3'b000;
            release_on     <= 1'b0;
        end else begin
            case (positive_state)
                P_OPEN: begin
                    if (clock_running) positive_state <= P_GAP_TO_RELEASE;
                end

                P_GAP_TO_RELEASE: begin
                    positive_state <= P_DISCHARGE;
                    release_on     <= 1'b1;
                    count          <= 8'd1;
                end

                P_DISCHARGE: begin
                    if (count >= release_cycles) begin
                        positive_state <= P_RELEASED;
                        release_on     <= 1'b0;
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                P_RELEASED: begin
                    if (wanted_tap != 2'd0 && negative_ready) positive_state <= P_GAP_TO_SELECT;
                end

                P_GAP_TO_SELECT: begin
                    positive_state <= P_STEP;
                    tap            <= 2'd1;
                    select         <= 3'b001;
                    count          <= 8'd1;
                end

                P_STEP: begin
                    if (wanted_tap < tap) begin
                        positive_state <= P_GAP_TO_RELEASE;
                        select         <= 3'b000;
                        tap            <= 2'd0;
                    end else if (count < dwell_cycles) begin
                        count <= count + 8'd1;
                    end else if (wanted_tap > tap) begin
                        tap    <= tap + 2'd1;
                        select <= {select[2:1], 1'b1};
                        count  <= 8'd1;
                    end else begin
                        positive_state <= P_HOLD;
                    end
                end

                P_HOLD: begin
                    if (wanted_tap < tap) begin
                        positive_state <= P_GAP_TO_RELEASE;
                        select         <= 3'b000;
                        tap            <= 2'd0;
                    end else if (wanted_tap > tap) begin
                        positive_state <= P_STEP;
                        tap            <= tap + 2'd1;
                        select         <= {select[2:1], 1'b1};
                        count          <= 8'd1;
                    end
                end

                default: begin
                    positive_state <= P_OPEN;
                    select         <= 3'b000;
                    release_on     <= 1'b0;
                end
            endcase
        end
    end

    // negative side: one empty cycle between ground and negative
    always_ff @(posedge clock) begin
        if (!reset_n) begin
            negative_state <= N_OPEN;
            negative_age   <= 2'd0;
            ground         <= 1'b0;
            negative_on    <= 1'b0;
        end else begin
            case (negative_state)
                N_OPEN: begin
                    if (clock_running) negative_state <= N_GAP_TO_GROUND;
                end

                N_GAP_TO_GROUND: begin
                    negative_state <= N_GROUND;
                    ground         <= 1'b1;
                end

                N_GROUND: begin
                    if (wanted_negative) begin
                        negative_state <= N_GAP_TO_NEGATIVE;
                        ground         <= 1'b0;
                    end
                end

                N_GAP_TO_NEGATIVE: begin
                    negative_state <= N_NEGATIVE;
                    negative_on    <= 1'b1;
                    negative_age   <= 2'd0;
                end

                N_NEGATIVE: begin
                    if (!wanted_negative) begin
                        negative_state <= N_GAP_TO_GROUND;
                        negative_on    <= 1'b0;
                    end else if (negative_age != 2'd2) begin
                        negative_age <= negative_age + 2'd1;
                    end
                end

                default: begin
                    negative_state <= N_OPEN;
                    ground         <= 1'b0;
                    negative_on    <= 1'b0;
                end
            endcase
        end
    end

endmodule
