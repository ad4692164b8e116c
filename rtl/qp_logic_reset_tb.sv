// Reset test of qp_logic: counts unknown outputs from the moment RST_N falls
`timescale 1ns / 1ps
module qp_logic_reset_tb;

    localparam real PERIOD = 2.5;
    localparam int  CYCLES_BEFORE_RESET = 4;
    localparam int  CYCLES_IN_RESET = 4;
    localparam int  CYCLES_AFTER_RESET = 140;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic data_bit = 1'bx;
    logic mode_data = 1'bx;
    logic mode_prbs = 1'bx;
    logic drt_data;
    logic drt_prbs;

    int unknown_outputs = 0;
    int samples = 0;
    bit checking = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    // one instance sends DATA after reset, the other the PRBS with DATA left unknown
    qp_logic data_sender (
        .clk    (clk),
        .rst_n  (rst_n),
        .data_in(data_bit),
        .mode   (mode_data),
        .drt    (drt_data)
    );

    qp_logic prbs_sender (
        .clk    (clk),
        .rst_n  (rst_n),
        .data_in(1'bx),
        .mode   (mode_prbs),
        .drt    (drt_prbs)
    );

    task automatic sample(string when);
        samples++;
        if ($isunknown(drt_data)) begin
            unknown_outputs++;
            $display("%t %s: drt of the DATA instance is %b", $realtime, when, drt_data);
        end
        if ($isunknown(drt_prbs)) begin
            unknown_outputs++;
            $display("%t %s: drt of the PRBS instance is %b", $realtime, when, drt_prbs);
        end
    endtask

    // just after every clock edge
    always @(clk) begin
        #0.1;
        if (checking)
            sample(rst_n ? "after reset" : "in reset");
    end

    // DATA moves on the falling edge, as at the pins
    always @(negedge clk)
        if (checking && rst_n)
            data_bit <= $urandom_range(1);

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // power-up: inputs unknown, registers clocking unknowns
        repeat (CYCLES_BEFORE_RESET) @(negedge clk);

        // reset at a falling edge; the first sample follows 0.1 ns later
        rst_n = 1'b0;
        checking = 1'b1;
        repeat (CYCLES_IN_RESET - 1) @(negedge clk);

        // MODE and DATA settle a period ahead of the release
        mode_data = 1'b0;
        mode_prbs = 1'b1;
        data_bit = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;

        // a whole PRBS-7 period and more
        repeat (CYCLES_AFTER_RESET) @(posedge clk);
        #0.2;
        $display("%0d samples of two outputs", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
