// Sequencer for ngspice co-simulation
`timescale 1ns / 1ps

// Bundle the ports into one input and one output vector
// ngspice's d_cosim maps its first pin to the leftmost bit, so the vectors
// count upwards from 0 in the order of the wrapper subcircuit's pins.
module sequencer_cosim (
    input  logic [0:8]  pins_in,
    output logic [0:23] pins_out
);

    logic [15:0] sel;

    sequencer core (
        .clk    (pins_in[0]),
        .rst_n  (pins_in[1]),
        .code   ({pins_in[5], pins_in[4], pins_in[3], pins_in[2]}),
        .test   (pins_in[6]),
        .az_dis (pins_in[7]),
        .dec_in (pins_in[8]),
        .fb     (pins_out[0]),
        .fix    (pins_out[1]),
        .aza    (pins_out[2]),
        .cmp    (pins_out[3]),
        .rst    (pins_out[4]),
        .sel    (sel),
        .testsel(pins_out[21]),
        .flag   (pins_out[22]),
        .dec    (pins_out[23])
    );

    // Place SEL0 first
    for (genvar tap = 0; tap < 16; tap++) begin : sel_pins
        assign pins_out[5 + tap] = sel[tap];
    end

endmodule
