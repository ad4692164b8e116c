// Real-number model of the quoin-pulse transmitter, one module a block, on a fixed time step
`timescale 1ps / 1fs

// qp_pg: the IF pulse replayed from a table sampled into the real load, one
// period long from the clock rise. The table holds the mixer's 8 GHz sawtooth
// as well, so the LO must keep the block bench's phase to the clock.
module qp_pg_model #(
    parameter TABLE = "pulse.tab",
    parameter int    SIZE  = 4096
) (
    input  logic tick,
    input  logic clk,
    output real  pulse
);

    real    table_volts [0:SIZE-1];
    int     length;
    int     since;
    logic   clk_last;

    initial begin
        int  file;
        real value;
        file = $fopen(TABLE, "r");
        if (file == 0) $fatal(1, "qp_pg_model: no pulse table %s", TABLE);
        length = 0;
        while (length < SIZE && $fscanf(file, "%f", value) == 1) begin
            table_volts[length] = value;
            length += 1;
        end
        $fclose(file);
        if (length < 2) $fatal(1, "qp_pg_model: pulse table %s is empty", TABLE);
        since    = length - 1;
        clk_last = 1'b0;
        pulse    = table_volts[length - 1];
    end

    always @(posedge tick) begin
        if (clk && !clk_last)
            since = 0;
        else if (since < length - 1)
            since += 1;
        clk_last = clk;
        pulse   <= table_volts[since];
    end

endmodule

// Delay line with linear interpolation, for sub-step delays
module qp_delay_model #(
    parameter real STEP  = 5.0,
    parameter real DELAY = 0.0,
    parameter int  DEPTH = 256
) (
    input  logic tick,
    input  real  in,
    output real  out
);

    real history [0:DEPTH-1];
    int  head;
    real steps, fraction;
    int  whole;

    initial begin
        for (int n = 0; n < DEPTH; n++) history[n] = 0.0;
        head     = 0;
        steps    = DELAY / STEP;
        whole    = $rtoi(steps);
        fraction = steps - whole;
        if (whole + 1 >= DEPTH) $fatal(1, "qp_delay_model: %f ps is longer than the line", DELAY);
    end

    always @(posedge tick) begin
        head = (head + 1) % DEPTH;
        history[head] = in;
        out <= (1.0 - fraction) * history[(head - whole + DEPTH) % DEPTH]
             + fraction * history[(head - whole - 1 + DEPTH) % DEPTH];
    end

endmodule

// qp_ps: DRT picks which LO pin reaches OUT1 and which OUT2, after the flip
// delay. The '1' path and the '0' path each carry their own delay, whose
// difference is the selector's skew.
module qp_ps_model #(
    parameter real STEP      = 5.0,
    parameter real FLIP      = 200.0,
    parameter real DELAY_ONE = 20.0,
    parameter real DELAY_ZERO = 20.0
) (
    input  logic tick,
    input  logic d,
    input  real  lop,
    input  real  lon,
    output real  out1,
    output real  out2
);

    real  lop_one, lon_one, lop_zero, lon_zero;
    logic state;

    qp_delay_model #(.STEP(STEP), .DELAY(DELAY_ONE))  p1 (tick, lop, lop_one);
    qp_delay_model #(.STEP(STEP), .DELAY(DELAY_ONE))  n1 (tick, lon, lon_one);
    qp_delay_model #(.STEP(STEP), .DELAY(DELAY_ZERO)) p0 (tick, lop, lop_zero);
    qp_delay_model #(.STEP(STEP), .DELAY(DELAY_ZERO)) n0 (tick, lon, lon_zero);

    assign #(FLIP) state = d;

    always @(posedge tick) begin
        out1 <= state ? lop_one : lon_zero;
        out2 <= state ? lon_one : lop_zero;
    end

endmodule

// qp_lobuf: the DC-coupled inverter squares the LO about the pin bias, which the
// replica in qp_ps holds at its trip point. The threshold sets the duty cycle,
// and a first-order edge sets the slope.
module qp_lobuf_model #(
    parameter real STEP      = 5.0,
    parameter real VDD       = 1.2,
    parameter real DELAY     = 50.0,
    parameter real THRESHOLD = 0.0,
    parameter real TAU_EDGE  = 10.0
) (
    input  logic tick,
    input  real  in,
    output real  out
);

    real late, above, above_last, target, level;
    real edge_share;

    qp_delay_model #(.STEP(STEP), .DELAY(DELAY)) line (tick, in, late);

    // share of the way to its target that the edge covers in a step
    initial begin
        edge_share = 1.0 - $exp(-STEP / TAU_EDGE);
        above_last = 0.0;
        level      = 0.0;
        out        = 0.0;
    end

    // The switching instant falls between steps, so the target is the share of
    // the step spent above the threshold; a bare comparison would round every
    // edge to the step and lose the selector's few-ps skew.
    always @(posedge tick) begin
        above = late - THRESHOLD;
        if ((above > 0.0) == (above_last > 0.0))
            target = (above > 0.0) ? VDD : 0.0;
        else if (above > 0.0)
            target = VDD * above / (above - above_last);
        else
            target = VDD * above_last / (above_last - above);
        above_last = above;
        level  = level + (target - level) * edge_share;
        out   <= level;
    end

endmodule

// qp_mixer: four nFET switches in a ring, IFN on ground. Each gate is the
// buffer output coupled onto the replica bias, and each switch conducts in
// triode as beta (vgs - vt), with vt rising with the source. Each RF node
// relaxes towards the switches' weighted source through its own capacitance.
module qp_mixer_model #(
    parameter real STEP        = 5.0,
    parameter real GATE_BIAS   = 0.55,
    parameter real GATE_GAIN   = 0.85,
    parameter real TAU_GATE    = 5000.0,
    parameter real BETA        = 0.02,
    parameter real VT0         = 0.35,
    parameter real VT_SLOPE    = 0.2,
    parameter real SOFT        = 0.04,
    parameter real C_RF        = 150.0e-15,
    parameter real FEEDTHROUGH = 0.0
) (
    input  logic tick,
    input  real  loa,
    input  real  lob,
    input  real  ifp,
    output real  rfp,
    output real  rfn
);

    real mean_a, mean_b, gate_a, gate_b;
    real node_p, node_n, leak;
    real gate_share;

    function automatic real switch_g(real gate, real x, real y);
        real low, overdrive;
        low = (x < y) ? x : y;
        overdrive = gate - low - (VT0 + VT_SLOPE * low);
        // smooth knee in place of a hard threshold
        return BETA * SOFT * $ln(1.0 + $exp(overdrive / SOFT));
    endfunction

    // An RF node between IFP through one switch and ground through the other,
    // relaxed over one step towards their weighted source
    function automatic real relax(real node, real to_if, real to_ground, real ifp);
        real conductance, source;
        conductance = to_if + to_ground + 1.0e-9;
        source = to_if * ifp / conductance;
        return source + (node - source) * $exp(-STEP * 1.0e-12 * conductance / C_RF);
    endfunction

    initial begin
        gate_share = 1.0 - $exp(-STEP / TAU_GATE);
        mean_a = 0.0;
        mean_b = 0.0;
        node_p = 0.0;
        node_n = 0.0;
        rfp    = 0.0;
        rfn    = 0.0;
    end

    always @(posedge tick) begin
        mean_a = mean_a + (loa - mean_a) * gate_share;
        mean_b = mean_b + (lob - mean_b) * gate_share;
        gate_a = GATE_BIAS + GATE_GAIN * (loa - mean_a);
        gate_b = GATE_BIAS + GATE_GAIN * (lob - mean_b);

        // RFP: IFP through MA1 on LOA, ground through MB2 on LOB
        node_p = relax(node_p, switch_g(gate_a, ifp, node_p), switch_g(gate_b, 0.0, node_p), ifp);

        // RFN: IFP through MB1 on LOB, ground through MA2 on LOA
        node_n = relax(node_n, switch_g(gate_b, ifp, node_n), switch_g(gate_a, 0.0, node_n), ifp);

        // LO that leaks onto the RF pair whatever the IF, the residual in the gap
        leak = 0.5 * FEEDTHROUGH * (loa - lob);
        rfp <= node_p + leak;
        rfn <= node_n - leak;
    end

endmodule

// qp_da: the inputs reach the gates through the coupling capacitors, and the
// pair with its cascodes and tail turns the gate voltages into a differential
// output current, read from the large-signal table of the driver's own bench.
// Rows are the differential gate voltage, columns the common-mode shift.
// The table is taken at DC, where the tail is a current source. At 4 GHz CBOOT
// holds the tail node, and the IF's common mode reaches it, so the gain and
// the compression under a pulse differ from DC: GAIN_HF is the small-signal
// gain at 4 GHz against the table's slope, GAIN_LEVEL and STRETCH (which scales
// the differential axis) come from the driver's output on an IF staircase.
module qp_da_model #(
    parameter real   STEP     = 5.0,
    parameter real   K_IN     = 0.7,
    parameter real   TAU_IN   = 2000.0,
    parameter real   GAIN_HF  = 1.0,
    parameter real   GAIN_LEVEL = 1.0,
    parameter real   STRETCH  = 1.0,
    parameter TABLE    = "da.tab",
    parameter int    ROWS     = 161,
    parameter int    COLUMNS  = 5,
    parameter real   VD_FIRST = -0.8,
    parameter real   VD_STEP  = 0.01,
    parameter real   VC_FIRST = -0.1,
    parameter real   VC_STEP  = 0.1
) (
    input  logic tick,
    input  real  inp,
    input  real  inn,
    output real  current
);

    real amps [0:ROWS-1][0:COLUMNS-1];
    real mean_p, mean_n, gate_p, gate_n, coupling_share;

    initial begin
        int  file, count;
        real value;
        file = $fopen(TABLE, "r");
        if (file == 0) $fatal(1, "qp_da_model: no driver table %s", TABLE);
        count = 0;
        for (int row = 0; row < ROWS; row++)
            for (int column = 0; column < COLUMNS; column++)
                if ($fscanf(file, "%f", value) == 1) begin
                    amps[row][column] = value;
                    count += 1;
                end
        $fclose(file);
        if (count != ROWS * COLUMNS) $fatal(1, "qp_da_model: %s holds %0d values, not %0d", TABLE, count, ROWS * COLUMNS);
        coupling_share = 1.0 - $exp(-STEP / TAU_IN);
        mean_p  = 0.0;
        mean_n  = 0.0;
        current = 0.0;
    end

    // bilinear lookup, held at the table's edges
    function automatic real lookup(real vd, real vc);
        real x, y, fx, fy;
        int  row, column;
        x = (vd - VD_FIRST) / VD_STEP;
        y = (vc - VC_FIRST) / VC_STEP;
        if (x < 0.0) x = 0.0;
        if (x > ROWS - 1.001) x = ROWS - 1.001;
        if (y < 0.0) y = 0.0;
        if (y > COLUMNS - 1.001) y = COLUMNS - 1.001;
        row    = $rtoi(x);
        column = $rtoi(y);
        fx = x - row;
        fy = y - column;
        return (1.0 - fx) * (1.0 - fy) * amps[row][column] + fx * (1.0 - fy) * amps[row + 1][column]
             + (1.0 - fx) * fy * amps[row][column + 1] + fx * fy * amps[row + 1][column + 1];
    endfunction

    always @(posedge tick) begin
        mean_p = mean_p + (inp - mean_p) * coupling_share;
        mean_n = mean_n + (inn - mean_n) * coupling_share;
        gate_p = K_IN * (inp - mean_p);
        gate_n = K_IN * (inn - mean_n);
        current <= GAIN_HF * GAIN_LEVEL / STRETCH * lookup(STRETCH * (gate_p - gate_n), 0.5 * (gate_p + gate_n));
    end

endmodule

// Tank coils, tank capacitors, matching resistor and the 100 ohm port, as the
// parallel RLC that the driver's current sees between OUTP and OUTN
module qp_tank_model #(
    parameter real STEP = 5.0,
    parameter real F0   = 4.0e9,
    parameter real Q    = 1.3,
    parameter real R0   = 50.0
) (
    input  logic tick,
    input  real  current,
    output real  out
);

    localparam real PI = 3.14159265358979;
    localparam real W0 = 2.0 * PI * F0;
    localparam real C  = Q / (W0 * R0);
    localparam real L  = R0 / (W0 * Q);
    localparam real DT = STEP * 1.0e-12;

    real coil, volts;

    initial begin
        coil  = 0.0;
        volts = 0.0;
        out   = 0.0;
    end

    // semi-implicit Euler keeps the resonance from growing
    always @(posedge tick) begin
        coil  = coil + DT / L * volts;
        volts = volts + DT / C * (current - volts / R0 - coil);
        out  <= volts;
    end

endmodule

// The transmitter: qp_pg, qp_ps, two qp_lobuf, qp_mixer, qp_da and the tank.
// The block parameters come from qp_model_params.svh, which the model's build
// writes from the block benches at one corner.
module qp_tx_model (
    input  logic clk,
    input  logic drt,
    input  real  lop,
    input  real  lon,
    output real  out,
    output real  pulse,
    output real  out1,
    output real  out2,
    output real  loa,
    output real  lob
);

`include "qp_model_params.svh"

    logic tick;
    real  rfp, rfn, current;

    initial begin
        tick = 1'b0;
        #(STEP / 2.0);
        forever #(STEP / 2.0) tick = ~tick;
    end

    qp_pg_model #(.TABLE(PULSE_TABLE)) pg (.tick, .clk, .pulse);

    qp_ps_model #(.STEP(STEP), .FLIP(PS_FLIP), .DELAY_ONE(PS_DELAY_ONE), .DELAY_ZERO(PS_DELAY_ZERO))
        ps (.tick, .d(drt), .lop, .lon, .out1, .out2);

    qp_lobuf_model #(.STEP(STEP), .VDD(VDD), .DELAY(BUF_A_DELAY), .THRESHOLD(BUF_A_THRESHOLD),
                     .TAU_EDGE(BUF_TAU_EDGE)) buffer_a (.tick, .in(out1), .out(loa));
    qp_lobuf_model #(.STEP(STEP), .VDD(VDD), .DELAY(BUF_B_DELAY), .THRESHOLD(BUF_B_THRESHOLD),
                     .TAU_EDGE(BUF_TAU_EDGE)) buffer_b (.tick, .in(out2), .out(lob));

    qp_mixer_model #(.STEP(STEP), .GATE_BIAS(MIX_GATE_BIAS), .GATE_GAIN(MIX_GATE_GAIN), .BETA(MIX_BETA),
                     .VT0(MIX_VT0), .VT_SLOPE(MIX_VT_SLOPE), .SOFT(MIX_SOFT), .C_RF(MIX_C_RF),
                     .FEEDTHROUGH(MIX_FEEDTHROUGH))
        mixer (.tick, .loa, .lob, .ifp(pulse), .rfp, .rfn);

    qp_da_model #(.STEP(STEP), .K_IN(DA_K_IN), .TAU_IN(DA_TAU_IN), .GAIN_HF(DA_GAIN_HF), .GAIN_LEVEL(DA_GAIN_LEVEL), .STRETCH(DA_STRETCH), .TABLE(DA_TABLE),
                  .ROWS(DA_ROWS), .COLUMNS(DA_COLUMNS), .VD_FIRST(DA_VD_FIRST), .VD_STEP(DA_VD_STEP),
                  .VC_FIRST(DA_VC_FIRST), .VC_STEP(DA_VC_STEP))
        driver (.tick, .inp(rfp), .inn(rfn), .current);

    qp_tank_model #(.STEP(STEP), .F0(TANK_F0), .Q(TANK_Q), .R0(TANK_R0)) tank (.tick, .current, .out);

endmodule
