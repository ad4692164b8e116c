// Clock and LO sources of the model benches, in step with the model
`timescale 1ps / 1fs

module qp_tx_sources #(
    parameter real STEP         = 5.0,
    parameter real CLOCK_PERIOD = 2500.0,
    parameter real LO_HZ        = 4.0e9,
    parameter real LO_AMPLITUDE = 0.632
) (
    input  real  advance,
    output logic clk,
    output real  lop,
    output real  lon
);

    localparam real PI = 3.14159265358979;

    // The LO is set to the value it has at the model's next step. advance
    // moves it against the clock, so that it keeps the phase that the pulse
    // table was taken at.
    always begin
        lop = LO_AMPLITUDE * $sin(2.0 * PI * LO_HZ * ($realtime + STEP / 2.0 + advance) * 1.0e-12);
        lon = -lop;
        #(STEP);
    end

    // clock from the first period on
    initial begin
        clk = 1'b0;
        #(CLOCK_PERIOD);
        forever begin
            clk = 1'b1;
            #(CLOCK_PERIOD / 2.0);
            clk = 1'b0;
            #(CLOCK_PERIOD / 2.0);
        end
    end

endmodule
