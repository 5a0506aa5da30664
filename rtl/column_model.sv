// Real-number model of the pixel column, from the photodiodes to the held CDS samples.
`timescale 1ns/1ps
module column_model #(
    // Defaults are the model bench's fit at the typical corner.

    // READOUT TRANSISTOR
    parameter real VT         = 0.6065,     // threshold, V
    parameter real BETA       = 16.48e-6,   // current factor, A/V^2
    parameter real N          = 1.357,      // slope factor
    parameter real THETA      = -0.2838,    // mobility reduction, 1/V
    parameter real THETA2     = 0.1104,     // its second-order term, 1/V^2
    parameter real M          = 3.993,      // sharpness of the triode edge

    // PIXEL
    parameter real V_RESET    = 2.153,      // photodiode reset level, top of the gate window, V
    parameter real KICK_TOP    = 0.3034,    // share of a drain step that reaches a floating photodiode, at V_RESET
    parameter real KICK_MIDDLE = 0.2826,    // the same 0.5 V below V_RESET
    parameter real KICK_BOTTOM = 0.2182,    // the same 1 V below V_RESET

    // LINES AND LOOP
    parameter real VREF       = 0.4,        // held drain voltage, V
    parameter real R_LINE     = 3.991e3,    // column line end to end, ohm
    parameter real R_SELECT   = 802.7,      // select switch, ohm
    parameter real TAU_LOOP   = 207.6e-9,   // drain loop, closed, s, from its crossing on row 15

    // CONVEYOR
    parameter real K_COPY     = 3.9997,     // Z current over X current, four output units
    parameter real I_EXCESS   = 0.976e-6,   // X sink over follower current, A
    parameter real TAU_MIRROR = 102.2e-9,   // mirror filter at I_MIRROR, s
    parameter real I_MIRROR   = 10.98e-6,   // shunt current at which TAU_MIRROR holds, A
    parameter real P_MIRROR   = 0.4060,     // mirror pole's power of the current

    // SAMPLER
    parameter real R_LOAD     = 24.80e3,    // load resistor, ohm
    parameter real C_TRACK    = 8.579e-12,  // one tracking sample cap, F
    parameter real C_Z        = 0.1e-12,    // Z with no sample tracking, F, estimated
    parameter real GAIN_R     = 1.00047,    // held reset sample over Z
    parameter real GAIN_S     = 1.00045,    // held signal sample over Z
    parameter real OFFSET_R   = 1.184e-3,   // held reset sample at Z = 0, V
    parameter real OFFSET_S   = 1.202e-3,   // held signal sample at Z = 0, V

    parameter real STEP_NS    = 5.0         // integration step, ns
) (
    input  logic [15:0] sel,
    input  logic [15:0] rst,
    input  logic        fb_en,
    input  logic        shsb,           // high: signal bottom plate on VCM
    input  logic        shst,           // high: signal top gate closed
    input  logic        shrb,
    input  logic        shrt,
    input  real         light [16],     // photodiode discharge rate, V/us
    input  real         reset_offset [16],  // a reset's departure from V_RESET, kT/C noise in benches, V
    output real         outr,
    output real         outs,
    output real         gate [16]       // photodiode, the readout transistor's gate, V
);

    // READOUT TRANSISTOR
    // Triode current with the drain limited smoothly at the edge of saturation.
    function automatic real drain_current(input real vg, input real vd);
        real overdrive, saturation, effective;
        overdrive = vg - VT;
        if (overdrive <= 0.0 || vd <= 0.0)
            return 0.0;
        saturation = overdrive / N;
        effective = vd / ((1.0 + (vd / saturation) ** M) ** (1.0 / M));
        return BETA * (overdrive - N * effective / 2.0) * effective
               / (1.0 + THETA * overdrive + THETA2 * overdrive ** 2);
    endfunction

    // HELD DRAIN
    // With FB_EN high the loop holds the drain at VREF. With FB_EN low it holds X there, and the
    // drain sits lower by the drop across the line and the select switch.
    function automatic real line_resistance(input int row);
        return R_SELECT + R_LINE * (row + 1) / 16.0;
    endfunction

    function automatic real drain_voltage(input int row, input real vg, input bit feedback);
        real vd;
        vd = VREF;
        if (!feedback)
            repeat (6) vd = VREF - drain_current(vg, vd) * line_resistance(row);
        return vd;
    endfunction

    // SELECT KICK
    // The channel's charge, and with it the share of a drain step that reaches the floating
    // photodiode, falls with the gate. Linear between the three points, flat beyond them.
    function automatic real kick(input real vg);
        real below;
        below = V_RESET - vg;
        if (below <= 0.0)
            return KICK_TOP;
        if (below <= 0.5)
            return KICK_TOP + (KICK_MIDDLE - KICK_TOP) * below / 0.5;
        if (below <= 1.0)
            return KICK_MIDDLE + (KICK_BOTTOM - KICK_MIDDLE) * (below - 0.5) / 0.5;
        return KICK_BOTTOM;
    endfunction

    // SETTLED CDS RESULT
    // A row reset with its drain held in one mode (reset_feedback), deselected, exposed to a gate drop
    // `drop` and read in another (feedback). The photodiode follows the drain down at the deselect
    // and up at the select, by the share that its gate voltage gives at each.
    function automatic real mode_change_cds(input int row, input real drop, input bit feedback,
                                            input bit reset_feedback);
        real reset_drain, exposed, signal_drain, signal_gate;
        reset_drain = drain_voltage(row, V_RESET, reset_feedback);
        exposed = V_RESET - kick(V_RESET) * reset_drain - drop;
        signal_drain = drain_voltage(row, V_RESET - drop, feedback);
        repeat (6) begin
            signal_gate = exposed + kick(exposed + kick(exposed) * signal_drain / 2.0) * signal_drain;
            signal_drain = drain_voltage(row, signal_gate, feedback);
        end
        return GAIN_R * R_LOAD * K_COPY * (drain_current(V_RESET, drain_voltage(row, V_RESET, feedback)) + I_EXCESS)
               + OFFSET_R - GAIN_S * R_LOAD * K_COPY * (drain_current(signal_gate, signal_drain) + I_EXCESS) - OFFSET_S;
    endfunction

    function automatic real settled_cds(input int row, input real drop, input bit feedback);
        return mode_change_cds(row, drop, feedback, feedback);
    endfunction

    // STATE
    real drain [16];     // after the loop's pole
    real z_current;      // after the mirror's pole
    real vz;
    real cap_r, cap_s;   // sample caps, top plate against VCM
    bit  started;

    function automatic real approach(input real value, input real target, input real tau);
        return target + (value - target) * $exp(-STEP_NS * 1.0e-9 / tau);
    endfunction

    initial begin
        foreach (drain[row]) begin
            drain[row] = 0.0;
            gate[row] = V_RESET;
        end
        z_current = K_COPY * I_EXCESS;
        vz = R_LOAD * z_current;
        cap_r = vz;
        cap_s = vz;
        outr = vz;
        outs = vz;
        started = 1'b0;
    end

    // TIME STEPS
    // Steps fall half a step off the 5 ns grid, so they never coincide with an edge on that grid.
    initial #(STEP_NS / 2.0) forever begin : step
        real pixel_current, previous, target, tracking, mirror_tau, z_tau;

        // PIXELS
        // A selected drain moves to its held value with the loop's pole. A deselected one is
        // emptied by its own MRD within a few ns. The current follows gate and drain at once,
        // because the column line's own time constant is a few ns.
        pixel_current = 0.0;
        foreach (drain[row]) begin
            previous = drain[row];
            if (sel[row]) begin
                target = drain_voltage(row, gate[row], fb_en);
                drain[row] = started ? approach(drain[row], target, TAU_LOOP) : target;
            end else begin
                drain[row] = 0.0;
            end
            if (!started)
                previous = drain[row];
            if (rst[row])
                gate[row] = V_RESET + reset_offset[row];
            else
                gate[row] = gate[row] + kick(gate[row]) * (drain[row] - previous) - light[row] * STEP_NS * 1.0e-3;
            if (gate[row] < 0.0)
                gate[row] = 0.0;
            if (sel[row])
                pixel_current = pixel_current + drain_current(gate[row], drain[row]);
        end

        // OPERATING POINT
        // The first step starts settled, as a transient from ngspice's operating point does.
        if (!started) begin
            started = 1'b1;
            z_current = K_COPY * (pixel_current + I_EXCESS);
            vz = R_LOAD * z_current;
            cap_r = vz;
            cap_s = vz;
        end

        // CONVEYOR
        mirror_tau = TAU_MIRROR * ((I_MIRROR / (pixel_current + I_EXCESS)) ** P_MIRROR);
        z_current = approach(z_current, K_COPY * (pixel_current + I_EXCESS), mirror_tau);

        // LOAD
        tracking = C_Z + (shst && shsb ? C_TRACK : 0.0) + (shrt && shrb ? C_TRACK : 0.0);
        z_tau = R_LOAD * tracking;
        vz = approach(vz, R_LOAD * z_current, z_tau);

        // SAMPLES
        // A cap follows Z while both its plates are connected. Its top plate follows Z while the
        // bottom floats, and holds the cap's voltage once the bottom plate is back on VCM.
        if (shst && shsb)
            cap_s = vz;
        if (shrt && shrb)
            cap_r = vz;
        if (shst)
            outs = vz;
        else if (shsb)
            outs = GAIN_S * cap_s + OFFSET_S;
        if (shrt)
            outr = vz;
        else if (shrb)
            outr = GAIN_R * cap_r + OFFSET_R;
        #(STEP_NS);
    end

endmodule
