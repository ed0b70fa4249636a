`timescale 1us / 1ns

// Every output must be known from the first clock edge in reset when the flops start
// at X. From random two-state power-ups (fixed seeds) reset must open every select at
// its first edge and every negative switch within the pump's recovery wait, keep
// break-before-make, and reach the end state.
module sequencer_reset;

    import sequencer_states::*;

    localparam int PERIOD = 10;
    localparam int RESET_CYCLES = 3;
    localparam int RUN_CYCLES = 150;
    localparam int SEEDS = 40;
    // A negative switch opens once the pump has recovered from the last closure, which
    // an unknown state counts as at the first edge, so after 32 more cycles and one edge.
    localparam int NEGATIVE_OPEN_EDGES = 34;

    logic       clock;
    logic       reset_n;
    logic       enable;
    logic [1:0] target_a, target_b;
    logic       negative_a, negative_b;
    logic [7:0] dwell, release_time;

    logic       run;
    logic [3:1] select_a, select_b;
    logic       release_a, release_b, ground_a, ground_b;
    logic       negative_on_a, negative_on_b;

    sequencer dut (
        .clock        (clock),
        .reset_n      (reset_n),
        .enable       (enable),
        .target_a     (target_a),
        .target_b     (target_b),
        .negative_a   (negative_a),
        .negative_b   (negative_b),
        .dwell        (dwell),
        .release_time (release_time),
        .run          (run),
        .select_a     (select_a),
        .select_b     (select_b),
        .release_a    (release_a),
        .release_b    (release_b),
        .ground_a     (ground_a),
        .ground_b     (ground_b),
        .negative_on_a(negative_on_a),
        .negative_on_b(negative_on_b)
    );

    wire [12:0] outputs = {run, select_a, release_a, ground_a, negative_on_a,
                           select_b, release_b, ground_b, negative_on_b};

    integer random_state;
    integer unknown_outputs;
    integer not_open, overlaps, end_misses, failed_seeds;
    logic   seed_failed, seed_overlapped;

    // previous cycle's outputs, for the empty-cycle checks
    logic [3:1] last_select_a, last_select_b;
    logic       last_release_a, last_release_b, last_ground_a, last_ground_b;
    logic       last_negative_a, last_negative_b;

    task automatic cycle;
        #(PERIOD / 2) clock = 1'b1;
        #(PERIOD / 2) clock = 1'b0;
    endtask

    function automatic logic thermometer(input logic [3:1] select);
        return select == 3'b000 || select == 3'b001 || select == 3'b011 || select == 3'b111;
    endfunction

    function automatic logic [31:0] draw();
        return $random(random_state);
    endfunction

    // every flop of the sequencer at a drawn value, as it may power up
    logic [31:0] value;

    `define DRAW_SYNCHRONISER(name, width) \
        value = draw(); name.meta = value[width-1:0]; \
        value = draw(); name.out = value[width-1:0];

    `define DRAW_WORD(name) \
        `DRAW_SYNCHRONISER(name.sync, 2) \
        value = draw(); name.previous = value[1:0]; \
        value = draw(); name.out = value[1:0];

    `define DRAW_PAIR(name) \
        value = draw(); name.positive_state = positive_t'(value[2:0]); \
        value = draw(); name.negative_state = negative_t'(value[2:0]); \
        value = draw(); name.tap = value[1:0]; \
        value = draw(); name.count = value[7:0]; \
        value = draw(); name.negative_age = value[5:0]; \
        value = draw(); name.select = value[2:0]; \
        value = draw(); name.release_on = value[0]; \
        value = draw(); name.ground = value[0]; \
        value = draw(); name.negative_on = value[0];

    task power_up;
        value = draw(); dut.mode = mode_t'(value[1:0]);
        value = draw(); dut.reset_caught = value[0];
        value = draw(); dut.reset_sampled = value[0];
        value = draw(); dut.run = value[0];
        value = draw(); dut.run_age = value[7:0];
        `DRAW_SYNCHRONISER(dut.sync_enable, 1)
        `DRAW_SYNCHRONISER(dut.sync_negative_a, 1)
        `DRAW_SYNCHRONISER(dut.sync_negative_b, 1)
        `DRAW_WORD(dut.sync_target_a)
        `DRAW_WORD(dut.sync_target_b)
        `DRAW_PAIR(dut.pair_a)
        `DRAW_PAIR(dut.pair_b)
    endtask

    task automatic remember;
        last_select_a   = select_a;
        last_select_b   = select_b;
        last_release_a  = release_a;
        last_release_b  = release_b;
        last_ground_a   = ground_a;
        last_ground_b   = ground_b;
        last_negative_a = negative_on_a;
        last_negative_b = negative_on_b;
    endtask

    // one check a cycle, after the edge
    task automatic check_switches(input integer seed, input integer edge_number);
        logic bad;
        bad = !thermometer(select_a) || !thermometer(select_b)
            || (release_a && (select_a != 3'b000 || last_select_a != 3'b000))
            || (release_b && (select_b != 3'b000 || last_select_b != 3'b000))
            || (select_a != 3'b000 && last_release_a)
            || (select_b != 3'b000 && last_release_b)
            || (ground_a && (negative_on_a || last_negative_a))
            || (ground_b && (negative_on_b || last_negative_b))
            || (negative_on_a && last_ground_a)
            || (negative_on_b && last_ground_b);
        if (bad && !seed_overlapped) begin
            $display("seed %0d: break-before-make or select code broken at edge %0d (select_a %b release_a %b ground_a %b negative_on_a %b, select_b %b release_b %b ground_b %b negative_on_b %b)",
                     seed, edge_number, select_a, release_a, ground_a, negative_on_a,
                     select_b, release_b, ground_b, negative_on_b);
            overlaps = overlaps + 1;
            seed_overlapped = 1'b1;
            seed_failed = 1'b1;
        end
        remember();
    endtask

    // the same request to both pairs
    task automatic ask(input logic enable_level, input logic [1:0] target, input logic negative);
        enable     = enable_level;
        target_a   = target;
        target_b   = target;
        negative_a = negative;
        negative_b = negative;
    endtask

    task automatic from_random(input integer seed);
        logic enable_high;
        logic open_ok, end_ok;
        logic opened_a, opened_b;

        enable_high = (seed % 2) == 0;
        ask(enable_high, enable_high ? 2'd2 : 2'd0, enable_high);
        seed_failed = 1'b0;
        seed_overlapped = 1'b0;

        clock   = 1'b0;
        reset_n = 1'b1;
        random_state = seed;
        power_up();
        remember();
        #1 reset_n = 1'b0;

        cycle();
        open_ok = select_a == 3'b000 && select_b == 3'b000 && run === 1'b1;
        opened_a = !negative_on_a;
        opened_b = !negative_on_b;
        check_switches(seed, 1);

        for (int edge_number = 2; edge_number <= RESET_CYCLES + RUN_CYCLES; edge_number++) begin
            if (edge_number == RESET_CYCLES + 1) reset_n = 1'b1;
            cycle();
            if (edge_number <= NEGATIVE_OPEN_EDGES) begin
                opened_a = opened_a || !negative_on_a;
                opened_b = opened_b || !negative_on_b;
            end
            check_switches(seed, edge_number);
        end

        if (!open_ok || !opened_a || !opened_b) begin
            $display("seed %0d: a select closed or run low after the first edge in reset (selects open and run high: %b), or a negative switch not seen open within %0d edges (seen open: a %b b %b)",
                     seed, open_ok, NEGATIVE_OPEN_EDGES, opened_a, opened_b);
            not_open = not_open + 1;
            seed_failed = 1'b1;
        end

        if (enable_high)
            end_ok = run && select_a == 3'b011 && select_b == 3'b011 && !release_a && !release_b
                     && !ground_a && !ground_b && negative_on_a && negative_on_b;
        else
            end_ok = !run && select_a == 3'b000 && select_b == 3'b000 && !release_a && !release_b
                     && ground_a && ground_b && !negative_on_a && !negative_on_b;
        if (end_ok !== 1'b1) begin
            $display("seed %0d: end state with enable %b is run %b select_a %b release_a %b ground_a %b negative_on_a %b, select_b %b release_b %b ground_b %b negative_on_b %b",
                     seed, enable, run, select_a, release_a, ground_a, negative_on_a,
                     select_b, release_b, ground_b, negative_on_b);
            end_misses = end_misses + 1;
            seed_failed = 1'b1;
        end
        if (seed_failed) failed_seeds = failed_seeds + 1;
    endtask

    task automatic count_unknown;
        for (int bit_number = 0; bit_number < 13; bit_number++)
            if (outputs[bit_number] !== 1'b0 && outputs[bit_number] !== 1'b1)
                unknown_outputs = unknown_outputs + 1;
    endtask

    task automatic from_x;
        dwell        = 8'd16;
        release_time = 8'd32;
        ask(1'b0, 2'd0, 1'b0);
        clock = 1'b0;
        #1 reset_n = 1'b0;
        for (int edge_number = 0; edge_number < RESET_CYCLES; edge_number++) begin
            cycle();
            count_unknown();
        end

        reset_n = 1'b1;
        ask(1'b1, 2'd3, 1'b1);
        repeat (RUN_CYCLES) begin
            cycle();
            count_unknown();
        end

        ask(1'b0, 2'd3, 1'b1);
        repeat (RUN_CYCLES) begin
            cycle();
            count_unknown();
        end
    endtask

    initial begin
        unknown_outputs = 0;
        not_open        = 0;
        overlaps        = 0;
        end_misses      = 0;
        failed_seeds    = 0;

        from_x();

        dwell        = 8'd16;
        release_time = 8'd32;
        for (int seed = 1; seed <= SEEDS; seed++) from_random(seed);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("powerup_seeds = %0d", SEEDS);
        $display("powerup_not_open = %0d", not_open);
        $display("powerup_overlaps = %0d", overlaps);
        $display("powerup_end_misses = %0d", end_misses);
        $display("powerup_failures = %0d", failed_seeds);
        $finish;
    end

endmodule
