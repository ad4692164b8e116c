// Transmitter benches on the model, chosen by +pattern and written to +record
`timescale 1ps / 1fs

module qp_tx_bench;

`include "qp_model_params.svh"

    localparam real LO_HZ        = 4.0e9;
    localparam real LO_AMPLITUDE = 0.632;
    // about the logic's clock to output and drt's buffer into qp_ps at typical; the flip's place in the gap does not move the pulse
    localparam real DRT_DELAY    = 180.0;
    localparam real LEAD         = 60000.0;
    localparam int  PRBS_PULSES  = 127 * 64;
    localparam logic [15:0] SYMBOLS = 16'b1100_1011_1000_1010;

    logic clk, rst_n = 1'b0, data = 1'b0, mode = 1'b0;
    logic drt, drt_late, select;
    bit   direct = 1'b0;
    real  lop, lon;
    real  out, pulse, out1, out2, loa, lob;

    qp_logic logic_block (.clk, .rst_n, .data_in(data), .mode, .drt);
    assign #(DRT_DELAY) drt_late = drt;
    assign select = direct ? data : drt_late;

    qp_tx_model dut (.clk, .drt(select), .lop, .lon, .out, .pulse, .out1, .out2, .loa, .lob);

    // the pulse table sets the LO's phase to the clock
    real advance = LO_ADVANCE;

    qp_tx_sources #(.STEP(STEP), .CLOCK_PERIOD(CLOCK_PERIOD), .LO_HZ(LO_HZ), .LO_AMPLITUDE(LO_AMPLITUDE))
        sources (.advance, .clk, .lop, .lon);

    // IF record of the LO block bench, one value a model step from its first time
    real forced_if = 0.0;
    real if_values [0:19999];
    real if_start;
    int  if_count;

    task automatic read_if(string name);
        int  table_file;
        real value;
        table_file = $fopen(name, "r");
        if (table_file == 0) $fatal(1, "qp_tx_bench: no IF record %s", name);
        if ($fscanf(table_file, "%f", if_start) != 1) $fatal(1, "qp_tx_bench: %s has no start time", name);
        if_count = 0;
        while (if_count < 20000 && $fscanf(table_file, "%f", value) == 1) begin
            if_values[if_count] = value;
            if_count += 1;
        end
        $fclose(table_file);
        if (if_count < 100) $fatal(1, "qp_tx_bench: %s is too short", name);
    endtask

    // set a quarter step after each model step, so the mixer reads it at the next one
    always @(posedge dut.tick) begin
        int index;
        #(STEP / 4.0);
        index = $rtoi(($realtime - STEP / 4.0 - if_start) / STEP + 0.5);
        if (index >= 0 && index < if_count) forced_if = if_values[index];
    end

    string pattern, record;
    int    file;
    real   stop;
    bit    every;

    initial begin
        if (!$value$plusargs("pattern=%s", pattern)) $fatal(1, "qp_tx_bench: no +pattern");
        if (!$value$plusargs("record=%s", record)) $fatal(1, "qp_tx_bench: no +record");
        file = $fopen(record, "w");
        if (file == 0) $fatal(1, "qp_tx_bench: can't write %s", record);

        // reset released at a falling clock edge
        #(4.5 * CLOCK_PERIOD);
        rst_n = 1'b1;

        // sym: tx_sym's 16-bit DATA pattern after a 60 ns lead-in, every step written
        if (pattern == "sym") begin
            every = 1'b1;
            $fwrite(file, " time clk rst data mode out pulse out1 out2 lop lon loa lob\n");
            stop = LEAD + 17 * CLOCK_PERIOD;
            #(LEAD - 0.5 * CLOCK_PERIOD - $realtime);
            for (int bit_index = 15; bit_index >= 0; bit_index--) begin
                data = SYMBOLS[bit_index];
                #(CLOCK_PERIOD);
            end
            data = 1'b0;
            #(stop - $realtime);
        // prbs: 127 x 64 PRBS-7 pulses, the output alone written in uV
        end else if (pattern == "prbs") begin
            every = 1'b0;
            mode  = 1'b1;
            #(LEAD - $realtime);
            $fwrite(file, "# step_ps=%0g lo_ghz=%0g pulses=%0d\n", STEP, LO_HZ / 1.0e9, PRBS_PULSES);
            every = 1'b1;
            #(PRBS_PULSES * CLOCK_PERIOD);
        // lo: as the LO block bench, the selector driven straight from DATA (high
        // from 60 to 70 ns), the IF forced to that bench's IFP record, the LO at zero phase
        end else if (pattern == "lo") begin
            direct  = 1'b1;
            every   = 1'b1;
            advance = 0.0;
            read_if("lo_ifp.tab");
            force dut.pulse = forced_if;
            $fwrite(file, " time din out1 out2 loa lob rf out\n");
            #(60000.0 - $realtime);
            data = 1'b1;
            #(10000.0);
            data = 1'b0;
            #(28000.0);
        end else begin
            $fatal(1, "qp_tx_bench: unknown pattern %s", pattern);
        end
        $fclose(file);
        $finish;
    end

    // one line a model step, just after the step settles
    always @(posedge dut.tick) begin
        #(STEP / 4.0);
        if (every && file != 0) begin
            if (pattern == "sym")
                $fwrite(file, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e\n",
                        ($realtime - STEP / 4.0) * 1.0e-12, clk * VDD, rst_n * VDD, data * VDD, mode * VDD,
                        out, pulse, out1, out2, lop, lon, loa, lob);
            else if (pattern == "lo")
                $fwrite(file, "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e\n", ($realtime - STEP / 4.0) * 1.0e-12,
                        select * VDD, out1, out2, loa, lob, dut.rfp - dut.rfn, out);
            else
                $fwrite(file, "%0d\n", $rtoi(out * 1.0e6));
        end
    end

endmodule
