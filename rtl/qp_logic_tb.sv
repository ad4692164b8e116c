// Self-checking bench of qp_logic around the transmitter model.
// A second model with DRT held high gives the '1' pulse that each output pulse
// is projected on, so every pulse's polarity is read from the output itself and
// checked against the bit that the pins ask for, in both modes and through reset.
`timescale 1ps / 1fs

module qp_logic_tb;

`include "qp_model_params.svh"

    localparam real LO_HZ        = 4.0e9;
    localparam real LO_AMPLITUDE = 0.632;
    localparam real DRT_DELAY    = 180.0;
    // frames start this long after their clock rise, past the previous pulse's tail
    localparam real FRAME_OFFSET = 600.0;
    localparam int  LEAD_FRAMES  = 24;
    localparam int  SEED         = 20261222;

    logic clk, rst_n = 1'b0, data = 1'b0, mode = 1'b0;
    logic drt, drt_late;
    logic one = 1'b1;
    real  lop, lon;
    real  out, pulse, out1, out2, loa, lob;
    real  ref_out, ref_pulse, ref_out1, ref_out2, ref_loa, ref_lob;

    qp_logic dut (.clk, .rst_n, .data_in(data), .mode, .drt);
    assign #(DRT_DELAY) drt_late = drt;

    qp_tx_model tx (.clk, .drt(drt_late), .lop, .lon, .out, .pulse, .out1, .out2, .loa, .lob);
    qp_tx_model reference (.clk, .drt(one), .lop, .lon, .out(ref_out), .pulse(ref_pulse), .out1(ref_out1),
                           .out2(ref_out2), .loa(ref_loa), .lob(ref_lob));

    qp_tx_sources #(.STEP(STEP), .CLOCK_PERIOD(CLOCK_PERIOD), .LO_HZ(LO_HZ), .LO_AMPLITUDE(LO_AMPLITUDE))
        sources (.advance(LO_ADVANCE), .clk, .lop, .lon);

    // Expected bit at each clock rise, from the pins alone: reset sends 0 and
    // reloads the PRBS, which advances only with MODE high. Reset is asserted
    // only early in a period, before the pulse, so it turns that period's bit to 0.
    logic [6:0] prbs = 7'h7f;
    bit         expected [$];
    int         rises = 0;

    always @(negedge rst_n) begin
        prbs = 7'h7f;
        if (expected.size() > 0) expected[expected.size() - 1] = 1'b0;
    end

    always @(posedge clk) begin
        if (!rst_n) begin
            prbs = 7'h7f;
            expected.push_back(1'b0);
        end else if (mode) begin
            expected.push_back(prbs[6]);
            prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
        end else begin
            expected.push_back(data);
        end
        rises += 1;
    end

    // Pulse checks: each frame's output projected on the reference pulse
    int  failures = 0, checked = 0;
    real projection, energy;
    bit  bit_sent, polarity;

    initial begin
        @(posedge clk);
        #(FRAME_OFFSET);
        forever begin
            projection = 0.0;
            energy     = 0.0;
            repeat ($rtoi(CLOCK_PERIOD / STEP + 0.5)) begin
                #(STEP);
                projection += out * ref_out;
                energy     += ref_out * ref_out;
            end
            if (expected.size() == 0) $fatal(1, "qp_logic_tb: a frame ended with no expected bit");
            bit_sent = expected.pop_front();
            if (rises > LEAD_FRAMES + 1) begin
                polarity = projection > 0.0;
                if (polarity != bit_sent || $abs(projection) < 0.5 * energy) begin
                    failures += 1;
                    $display("failure: pulse ending at %0.3f ns sent %0d, output reads %0d at %0.2f of the reference",
                             $realtime / 1000.0, bit_sent, polarity, projection / energy);
                end
                checked += 1;
            end
        end
    end

    // Stimulus: DATA and MODE move at falling clock edges
    task automatic hold(int periods);
        repeat (periods) @(negedge clk);
    endtask

    task automatic random_data(int periods);
        repeat (periods) begin
            @(negedge clk);
            data = $urandom() & 1;
        end
    endtask

    // reset asserted 100 ps after a clock rise, in the gap ahead of the pulse, and released at a falling edge
    task automatic reset_for(int periods);
        @(posedge clk);
        #(100.0);
        rst_n = 1'b0;
        hold(periods);
        rst_n = 1'b1;
    endtask

    int seed = SEED;
    int unused;

    initial begin
        unused = $urandom(seed);

        // power-up reset, then the lead-in with DATA moving
        #(4.5 * CLOCK_PERIOD);
        rst_n = 1'b1;
        random_data(LEAD_FRAMES);

        // DATA mode
        random_data(64);

        // PRBS mode for a period and more
        @(negedge clk);
        mode = 1'b1;
        hold(147);

        // reset in PRBS mode restarts the sequence from all ones
        reset_for(2);
        hold(40);

        // back to DATA, then PRBS again from where it stopped
        mode = 1'b0;
        random_data(32);
        @(negedge clk);
        mode = 1'b1;
        hold(30);

        // reset in DATA mode
        mode = 1'b0;
        reset_for(1);
        random_data(16);

        hold(2);
        if (checked < 300) $fatal(1, "qp_logic_tb: only %0d pulses checked", checked);
        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
