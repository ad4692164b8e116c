// Vector wrapper for ngspice d_cosim: one input and one output vector.
`timescale 1ps / 1ps
module qp_logic_cosim (
    input  logic [3:0] pins_in,
    output logic [0:0] pins_out
);

    // d_cosim lists nodes MSB first: [clk rst_n data mode]
    qp_logic core (
        .clk    (pins_in[3]),
        .rst_n  (pins_in[2]),
        .data_in(pins_in[1]),
        .mode   (pins_in[0]),
        .drt    (pins_out[0])
    );

endmodule
