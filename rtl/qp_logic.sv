// Data retiming and PRBS-7 self-test source for quoin-pulse.
// The transmitted bit is registered on the rising clock edge, so the phase
// selector flips once per period, well ahead of the pulse. With mode high the
// bit comes from a PRBS-7 generator (x^7 + x^6 + 1) that is loaded with all
// ones by reset and advances only while mode is high.
module qp_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic data_in,
    input  logic mode,
    output logic drt
);

    logic [6:0] prbs;
    logic       feedback;

    assign feedback = prbs[6] ^ prbs[5];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prbs <= 7'h7f;
            drt  <= 1'b0;
        end else begin
            if (mode)
                prbs <= {prbs[5:0], feedback};
            drt <= mode ? prbs[6] : data_in;
        end
    end

endmodule
