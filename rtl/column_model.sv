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
    parameter real KICK       = 0.3034,     // share of a drain step that reaches a floating photodiode

    // LINES AND LOOP
    parameter real VREF       = 0.4,        // held drain voltage, V
    parameter real R_LINE     = 3.991e3,    // column line end to end, ohm
    parameter real R_SELECT   = 802.7,      // select switch, ohm
    parameter real TAU_LOOP   = 154.6e-9,   // drain loop, closed, s

    // CONVEYOR
    parameter real K_COPY     = 1.0,        // Z current over X current
    parameter real I_EXCESS   = 1.101e-6,   // X sink over follower current, A
    parameter real TAU_MIRROR = 73.16e-9,   // mirror filter at I_MIRROR, s
    parameter real I_MIRROR   = 11.10e-6,   // shunt current at which TAU_MIRROR holds, A
    parameter real P_MIRROR   = 0.5376,     // mirror pole's power of the current

    // SAMPLER
    parameter real R_LOAD     = 100.0e3,    // load resistor, ohm
    parameter real C_TRACK    = 2.168e-12,  // Z with one sample tracking, F
    parameter real C_Z        = 0.1e-12,    // Z with no sample tracking, F, estimated
    parameter real GAIN_R     = 1.00059,    // held reset sample over Z
    parameter real GAIN_S     = 1.00065,    // held signal sample over Z
    parameter real OFFSET_R   = 0.410e-3,   // held reset sample at Z = 0, V
    parameter real OFFSET_S   = 0.374e-3,   // held signal sample at Z = 0, V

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

    // SETTLED CDS RESULT
    // A signal gate `drop` below the reset level, read in one mode after a reset in the same mode.
    // The photodiode follows the drain's change since its reset, times KICK.
    function automatic real settled_cds(input int row, input real drop, input bit feedback);
        real reset_drain, signal_gate;
        reset_drain = drain_voltage(row, V_RESET, feedback);
        signal_gate = V_RESET - drop;
        repeat (6) signal_gate = V_RESET - drop + KICK * (drain_voltage(row, signal_gate, feedback) - reset_drain);
        return GAIN_R * R_LOAD * K_COPY * (drain_current(V_RESET, reset_drain) + I_EXCESS) + OFFSET_R
               - GAIN_S * R_LOAD * K_COPY * (drain_current(signal_gate, drain_voltage(row, signal_gate, feedback)) + I_EXCESS)
               - OFFSET_S;
    endfunction

    // STATE
    real stored [16];    // photodiode charge as a voltage with the drain at 0 V
    real drain [16];     // after the loop's pole
    real z_current;      // after the mirror's pole
    real vz;
    real cap_r, cap_s;   // sample caps, top plate against VCM
    bit  started;

    function automatic real approach(input real value, input real target, input real tau);
        return target + (value - target) * $exp(-STEP_NS * 1.0e-9 / tau);
    endfunction

    initial begin
        foreach (stored[row]) begin
            stored[row] = V_RESET;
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
    // Steps fall half a step off the 5 ns grid, so they never coincide with a clock or bench edge.
    initial #(STEP_NS / 2.0) forever begin : step
        real pixel_current, target, tracking, mirror_tau, z_tau;

        // PIXELS
        // A selected drain moves to its held value with the loop's pole. A deselected one is
        // emptied by its own MRD within a few ns. The current follows gate and drain at once,
        // because the column line's own time constant is a few ns.
        pixel_current = 0.0;
        foreach (stored[row]) begin
            if (sel[row]) begin
                target = drain_voltage(row, gate[row], fb_en);
                drain[row] = started ? approach(drain[row], target, TAU_LOOP) : target;
            end else begin
                drain[row] = 0.0;
            end
            if (rst[row])
                stored[row] = V_RESET - KICK * drain[row];
            else
                stored[row] = stored[row] - light[row] * STEP_NS * 1.0e-3;
            gate[row] = stored[row] + KICK * drain[row];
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
