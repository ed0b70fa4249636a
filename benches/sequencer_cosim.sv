`timescale 1us / 1us

// d_cosim lists vector bits from the highest index down, so the deck names
// inputs[24] first and outputs[12] first.
// The co-simulation shim reports an error whenever ngspice backs up by more than
// one tick after a rejected step, which it does by up to a few hundred ns near a
// clock edge, so the logic runs on a 1 us tick (the clock period is 200 us or more).
module sequencer_cosim (
    input  logic [24:0] inputs,
    output logic [12:0] outputs
);

    sequencer dut (
        .clock        (inputs[24]),
        .reset_n      (inputs[23]),
        .enable       (inputs[22]),
        .target_a     (inputs[21:20]),
        .target_b     (inputs[19:18]),
        .negative_a   (inputs[17]),
        .negative_b   (inputs[16]),
        .dwell        (inputs[15:8]),
        .release_time (inputs[7:0]),
        .run          (outputs[12]),
        .select_a     (outputs[11:9]),
        .release_a    (outputs[8]),
        .ground_a     (outputs[7]),
        .negative_on_a(outputs[6]),
        .select_b     (outputs[5:3]),
        .release_b    (outputs[2]),
        .ground_b     (outputs[1]),
        .negative_on_b(outputs[0])
    );

endmodule
