// =============================================================================
// isagate_model.sv                   Real-number model of the regulator
// =============================================================================
`timescale 1ns / 1ps

module isagate_model #(
    // -------------------------------------------------------------------------
    // Integration
    // -------------------------------------------------------------------------
    parameter real   STEP_NS                 = 1.0,        // ns, fixed time step

    // -------------------------------------------------------------------------
    // Part, not corner
    // -------------------------------------------------------------------------
    parameter real   UNTRIMMED_ERROR         = 0.0,        // relative VOUT error at every code
    parameter real   COMPARATOR_OFFSET       = 22e-6,      // V at the sense tap, comparator testbench at tt

    // -------------------------------------------------------------------------
    // Error amplifier, loop opened at fb (model bench)
    // -------------------------------------------------------------------------
    parameter real   EA_TRANSCONDUCTANCE     = 133.3e-6,   // S, fb to vea over the output impedance, AC
    parameter real   EA_TRANSCONDUCTANCE_HZ  = 18.6e6,     // Hz, folding pole of the transconductance, AC
    parameter real   EA_SINK_LIMIT           = 12.3e-6,    // A, out of vea, DC sweep of fb with vea held
    parameter real   EA_SOURCE_LIMIT         = 46.3e-6,    // A, into vea with the slew boost, same sweep
    parameter real   EA_OUTPUT_RESISTANCE    = 1.799e6,    // Ohm, at vea at DC, test current AC
    parameter real   EA_REST_DROP            = 2.770,      // V, vin - vea with fb at vref, operating points
    parameter real   EA_OUTPUT_CAPACITANCE   = 164e-15,    // F, at vea, test current AC
    parameter real   LEAD_RESISTANCE_1       = 896e3,      // Ohm, first lead-lag section, test current AC
    parameter real   LEAD_CAPACITANCE_1      = 8.61e-12,   // F, first lead-lag section
    parameter real   LEAD_RESISTANCE_2       = 320e3,      // Ohm, second lead-lag section
    parameter real   LEAD_CAPACITANCE_2      = 1.12e-12,   // F, second lead-lag section

    // -------------------------------------------------------------------------
    // Follower, vea to gate (model bench)
    // -------------------------------------------------------------------------
    parameter real   FOLLOWER_SHIFT          = 0.8058,     // V, gate less the scaled vea, operating points
    parameter real   FOLLOWER_GAIN           = 0.9777,     // gate over vea at DC, AC
    parameter real   GATE_PAIR_HZ_LIGHT      = 27.1e6,     // Hz, gate pair at LIGHT_CURRENT, AC fit
    parameter real   GATE_PAIR_HZ_HEAVY      = 24.2e6,     // Hz, gate pair at HEAVY_CURRENT, AC fit
    parameter real   GATE_DAMPING_LIGHT      = 1.015,      // damping ratio at LIGHT_CURRENT, AC fit
    parameter real   GATE_DAMPING_HEAVY      = 1.090,      // damping ratio at HEAVY_CURRENT, AC fit
    parameter real   LIGHT_CURRENT           = 1.005e-3,   // A, pass current of the light point
    parameter real   HEAVY_CURRENT           = 50.005e-3,  // A, pass current of the heavy point
    parameter real   GATE_CAPACITANCE        = 20e-12,     // F, pass gate, design value
    parameter real   GATE_PULL_UP_LIMIT      = 0.3e-3,     // A, class-AB pull-up at 3.0 V, design value
    parameter real   GATE_PULL_DOWN_LIMIT    = 2e-3,       // A, M2 at full drive, design value

    // -------------------------------------------------------------------------
    // Pass device, DC sweeps of Vsg and Vsd (model bench)
    // -------------------------------------------------------------------------
    parameter real   PASS_SPECIFIC_CURRENT   = 11.29e-3,   // A, scale of the fitted current
    parameter real   PASS_THRESHOLD          = 0.9779,     // V, Vsg at the inversion knee
    parameter real   PASS_SLOPE              = 0.03673,    // V, n*Ut of the weak-inversion slope
    parameter real   PASS_EXPONENT           = 1.460,      // power of the inversion term
    parameter real   PASS_FIT_VSD            = 3.2,        // V, Vsd of the Vsg sweep
    parameter real   PASS_LENGTH_MODULATION  = 0.1707,     // 1/V, Vsd sweep at 50 mA
    parameter real   PASS_SATURATION_RATIO   = 0.5053,     // Vdsat over the overdrive, Vsd sweep

    // -------------------------------------------------------------------------
    // Output node and ladder
    // -------------------------------------------------------------------------
    parameter real   OUTPUT_CAPACITANCE      = 1e-6,       // F, external
    parameter real   OUTPUT_ESR              = 0.05,       // Ohm, external
    parameter real   LADDER_RESISTANCE       = 360.0e3,    // Ohm, out to ground, ladder sweep (model bench)
    parameter real   LADDER_STEP             = 0.004,      // relative step of one code, ideal taps
    parameter real   SENSE_RATIO             = 0.66666,    // sense tap over out, ladder sweep (model bench)
    parameter string LADDER_TAPS_FILE        = "",         // fb ratio per code from the ladder sweep, "code ratio" lines

    // -------------------------------------------------------------------------
    // Supply monitor and soft-start (model bench)
    // -------------------------------------------------------------------------
    parameter real   OK_SUPPLY               = 2.5,        // V, VIN above which ok may rise, design value
    parameter real   OK_DELAY                = 23.8e-6,    // s, ok after VIN passes OK_SUPPLY, power-up transient
    parameter real   SOFTSTART_CURRENT       = 46.0e-9,    // A, into ss on the ramp, DC sweep of ss held
    parameter real   SOFTSTART_CAPACITANCE   = 4.78e-12,   // F, at ss halfway up the ramp, test current AC
    parameter real   SOFTSTART_HEADROOM      = 30e-6,      // V, vin - ss at rest, operating point
    parameter real   READY_LEVEL             = 2.04,       // V, ss at which READY rises, power-up transient
    parameter real   GOOD_RISE               = 1.628,      // V, VOUT at which the power-good rises, DC sweep
    parameter real   GOOD_FALL               = 1.587,      // V, VOUT at which the power-good falls, DC sweep

    // -------------------------------------------------------------------------
    // Current limit, VOUT held through 50 mOhm (model bench)
    // -------------------------------------------------------------------------
    parameter real   LIMIT_SUPPLY_LOW        = 3.0,        // V, VIN of the low points
    parameter real   LIMIT_SUPPLY_HIGH       = 5.5,        // V, VIN of the high points
    parameter real   LIMIT_VOUT              = 1.62,       // V, VOUT 10% low, the regulation points
    parameter real   LIMIT_REGULATION_LOW    = 91.1e-3,    // A, at LIMIT_VOUT and LIMIT_SUPPLY_LOW, operating point
    parameter real   LIMIT_REGULATION_HIGH   = 92.0e-3,    // A, at LIMIT_VOUT and LIMIT_SUPPLY_HIGH
    parameter real   LIMIT_SHORT_LOW         = 115.6e-3,   // A, VOUT at 0 V and LIMIT_SUPPLY_LOW
    parameter real   LIMIT_SHORT_HIGH        = 127.9e-3,   // A, VOUT at 0 V and LIMIT_SUPPLY_HIGH

    // -------------------------------------------------------------------------
    // Supply current
    // -------------------------------------------------------------------------
    parameter real   QUIESCENT_CURRENT       = 54.0e-6,    // A, VIN current less load and ladder at no load (model bench)
    parameter real   FOLLOWER_LOAD_SHARE     = 0.0,        // follower current per ampere of pass current (model bench)
    parameter real   COMPARATOR_CURRENT      = 6.2e-6      // A, comparator while enabled, comparator testbench at tt
) (
    input  real        vin,
    input  real        iload,
    output real        vout,
    input  real        vref,
    input  logic [4:0] trim,
    input  logic       cmp_en,
    input  logic       cmp_clk,
    input  real        vtgt,
    output logic       cmp_out,
    output real        iq,
    output logic       ready
);

    localparam real PI       = 3.14159265358979;
    localparam int  CODES    = 32;
    localparam int  NOMINAL  = 16;
    localparam real STEP_S   = STEP_NS * 1e-9;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    real ea_input;            // fb - reference behind the transconductance pole
    real vea;                 // EA output
    real lead_1;              // Cz1 node less vin
    real lead_2;              // Cz2 node less vin
    real gate;                // pass gate
    real gate_rate;           // V/s
    real vcap;                // Cout voltage
    real fb;
    real sense;
    real pass_current;
    real tap_ratio [CODES];
    real supply_time;         // since VIN last passed OK_SUPPLY
    logic ok;
    logic good;               // power-good, VOUT inside its band
    real ss;
    real reference;           // the lower of vref and ss

    // -------------------------------------------------------------------------
    // Ladder
    // -------------------------------------------------------------------------
    bit taps_loaded = 1'b0;

    // Ideal taps unless a measured table is given, read on first use
    function automatic void load_taps();
        int file, code, count;
        real ratio;
        for (int k = 0; k < CODES; k++)
            tap_ratio[k] = SENSE_RATIO / (1.0 + LADDER_STEP * (k - NOMINAL));
        if (LADDER_TAPS_FILE != "") begin
            file = $fopen(LADDER_TAPS_FILE, "r");
            if (file == 0) $fatal(1, "isagate_model: cannot open %s", LADDER_TAPS_FILE);
            for (int k = 0; k < CODES; k++) begin
                count = $fscanf(file, "%d %f\n", code, ratio);
                if (count != 2 || code != k || ratio <= 0.0 || ratio >= 1.0)
                    $fatal(1, "isagate_model: bad line %0d in %s", k, LADDER_TAPS_FILE);
                tap_ratio[k] = ratio;
            end
            $fclose(file);
        end
        taps_loaded = 1'b1;
    endfunction

    function automatic real fb_ratio(input int code);
        if (!taps_loaded) load_taps();
        return tap_ratio[code] / (1.0 + UNTRIMMED_ERROR);
    endfunction

    // -------------------------------------------------------------------------
    // Pass device
    // -------------------------------------------------------------------------
    function automatic real softplus(input real x);
        return (x > 40.0) ? x : $ln(1.0 + $exp(x));
    endfunction

    function automatic real pass_id(input real vsg, input real vsd);
        real inversion, overdrive, saturation, triode;
        if (vsd <= 0.0) return 0.0;
        inversion  = softplus((vsg - PASS_THRESHOLD) / (2.0 * PASS_SLOPE));
        overdrive  = 2.0 * PASS_SLOPE * inversion;
        saturation = PASS_SATURATION_RATIO * overdrive + 4.0 * PASS_SLOPE;
        triode     = (vsd >= saturation) ? 1.0 : 1.0 - (1.0 - vsd / saturation) ** 2;
        return PASS_SPECIFIC_CURRENT * inversion ** PASS_EXPONENT
               * (1.0 + PASS_LENGTH_MODULATION * (vsd - PASS_FIT_VSD)) * triode;
    endfunction

    // -------------------------------------------------------------------------
    // Current limit
    // -------------------------------------------------------------------------
    // Linear between the held points in VIN and in VOUT, and flat outside
    function automatic real current_limit(input real vout_now);
        real along, height, regulation, into_short;
        along      = (vin - LIMIT_SUPPLY_LOW) / (LIMIT_SUPPLY_HIGH - LIMIT_SUPPLY_LOW);
        along      = (along < 0.0) ? 0.0 : (along > 1.0) ? 1.0 : along;
        height     = vout_now / LIMIT_VOUT;
        height     = (height < 0.0) ? 0.0 : (height > 1.0) ? 1.0 : height;
        regulation = LIMIT_REGULATION_LOW + along * (LIMIT_REGULATION_HIGH - LIMIT_REGULATION_LOW);
        into_short = LIMIT_SHORT_LOW + along * (LIMIT_SHORT_HIGH - LIMIT_SHORT_LOW);
        return into_short + height * (regulation - into_short);
    endfunction

    function automatic real pass_current_at(input real vsg, input real vout_now);
        real free, limit;
        free  = pass_id(vsg, vin - vout_now);
        limit = current_limit(vout_now);
        return (free < limit) ? free : limit;
    endfunction

    // -------------------------------------------------------------------------
    // Gate pair against the pass current
    // -------------------------------------------------------------------------
    // The pass gate capacitance grows with inversion, so the pair's frequency
    // and damping move with the pass current between the two extracted loads.
    function automatic real load_fraction(input real current);
        real x;
        x = ($ln(current > 1e-6 ? current : 1e-6) - $ln(LIGHT_CURRENT))
            / ($ln(HEAVY_CURRENT) - $ln(LIGHT_CURRENT));
        return (x < 0.0) ? 0.0 : (x > 1.0) ? 1.0 : x;
    endfunction

    function automatic real pair_omega(input real current);
        real x;
        x = load_fraction(current);
        return 2.0 * PI * (GATE_PAIR_HZ_LIGHT + x * (GATE_PAIR_HZ_HEAVY - GATE_PAIR_HZ_LIGHT));
    endfunction

    function automatic real pair_damping(input real current);
        real x;
        x = load_fraction(current);
        return GATE_DAMPING_LIGHT + x * (GATE_DAMPING_HEAVY - GATE_DAMPING_LIGHT);
    endfunction

    // -------------------------------------------------------------------------
    // DC solution
    // -------------------------------------------------------------------------
    function automatic real ea_current(input real input_error);
        real x;
        x = EA_TRANSCONDUCTANCE * input_error;
        if (x >= 0.0) return EA_SOURCE_LIMIT * $tanh(x / EA_SOURCE_LIMIT);
        return EA_SINK_LIMIT * $tanh(x / EA_SINK_LIMIT);
    endfunction

    function automatic real follower_target(input real vea_now);
        return FOLLOWER_GAIN * (vea_now - vin) + vin + FOLLOWER_SHIFT;
    endfunction

    // vea at DC for a given output, from the EA current balanced by Ro_p
    function automatic real vea_settled(input real vout_now, input int code);
        return vin - EA_REST_DROP
               + EA_OUTPUT_RESISTANCE * ea_current(fb_ratio(code) * vout_now - vref);
    endfunction

    // Surplus of the pass current over the load at a trial output
    function automatic real surplus(input real vout_now, input int code, input real load);
        real gate_now;
        gate_now = follower_target(vea_settled(vout_now, code));
        if (gate_now > vin) gate_now = vin;
        return pass_current_at(vin - gate_now, vout_now) - load - vout_now / LADDER_RESISTANCE;
    endfunction

    // output after the soft-start ramp has ended
    function automatic real settled_vout_at(input int code, input real load);
        real low, high, middle;
        if (vin <= 0.0) return 0.0;
        low  = 0.0;
        high = vin;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (surplus(middle, code, load) > 0.0) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic real settled_vout(input int code);
        return settled_vout_at(code, iload);
    endfunction

    function automatic real settled_sense(input int code);
        return SENSE_RATIO * settled_vout(code);
    endfunction

    // A supply below OK_SUPPLY gives the state before power-up, any other the
    // state after the soft-start ramp.
    task automatic settle();
        int code;
        code = $isunknown(trim) ? NOMINAL : trim;
        if (vin < OK_SUPPLY) begin
            supply_time = 0.0;
            ok          = 1'b0;
            ss          = 0.0;
            reference   = 0.0;
            vcap        = 0.0;
            vea         = vin;
            gate        = vin;
            ea_input    = 0.0;
        end else begin
            supply_time = OK_DELAY;
            ok          = 1'b1;
            ss          = vin - SOFTSTART_HEADROOM;
            reference   = (ss < vref) ? ss : vref;
            vcap        = settled_vout(code);
            vea         = vea_settled(vcap, code);
            ea_input    = fb_ratio(code) * vcap - vref;
            gate        = follower_target(vea);
            if (gate > vin) gate = vin;
        end
        good      = vcap >= GOOD_RISE;
        ready     = ok && good && ss >= READY_LEVEL;
        gate_rate = 0.0;
        lead_1    = vea - vin;
        lead_2    = vea - vin;
        vout      = vcap;
        fb        = fb_ratio(code) * vout;
        sense     = SENSE_RATIO * vout;
        pass_current = pass_current_at(vin - gate, vout);
        iq        = QUIESCENT_CURRENT + (1.0 + FOLLOWER_LOAD_SHARE) * pass_current - iload;
    endtask

    // -------------------------------------------------------------------------
    // Time step
    // -------------------------------------------------------------------------
    task automatic advance();
        real conductance, drive, target, decay;
        real omega, damping, acceleration, rate_up, rate_down;
        real cap_current;
        int  code;

        code = $isunknown(trim) ? NOMINAL : trim;
        fb   = fb_ratio(code) * vout;

        // supply monitor, then ss charged from ok. While ok is low ss takes
        // fb's level, so a restart ramps on from where the output stands.
        supply_time = (vin < OK_SUPPLY) ? 0.0 : supply_time + STEP_S;
        ok = supply_time >= OK_DELAY;
        if (!ok) ss = fb;
        else if (ss < vin - SOFTSTART_HEADROOM) ss = ss + STEP_S * SOFTSTART_CURRENT / SOFTSTART_CAPACITANCE;

        // power-good with its hysteresis
        if (vout >= GOOD_RISE) good = 1'b1;
        else if (vout < GOOD_FALL) good = 1'b0;
        ready     = ok && good && ss >= READY_LEVEL;
        reference = (ss < vref) ? ss : vref;

        // EA input behind the folding pole, then its output node, each an
        // exact step with its neighbours held
        ea_input = (fb - reference) + (ea_input - (fb - reference))
                   * $exp(-STEP_S * 2.0 * PI * EA_TRANSCONDUCTANCE_HZ);
        conductance = 1.0 / EA_OUTPUT_RESISTANCE + 1.0 / LEAD_RESISTANCE_1 + 1.0 / LEAD_RESISTANCE_2;
        drive = ea_current(ea_input)
                + (vin - EA_REST_DROP) / EA_OUTPUT_RESISTANCE
                + (vin + lead_1) / LEAD_RESISTANCE_1
                + (vin + lead_2) / LEAD_RESISTANCE_2;
        target = drive / conductance;
        decay  = $exp(-STEP_S * conductance / EA_OUTPUT_CAPACITANCE);
        vea    = target + (vea - target) * decay;

        // lead-lag sections, each Rz in series with Cz to vin
        lead_1 = (vea - vin) + (lead_1 - (vea - vin))
                 * $exp(-STEP_S / (LEAD_RESISTANCE_1 * LEAD_CAPACITANCE_1));
        lead_2 = (vea - vin) + (lead_2 - (vea - vin))
                 * $exp(-STEP_S / (LEAD_RESISTANCE_2 * LEAD_CAPACITANCE_2));

        // gate pair, semi-implicit, with the follower's pull-up and pull-down limits
        omega     = pair_omega(pass_current);
        damping   = pair_damping(pass_current);
        rate_up   = GATE_PULL_UP_LIMIT / GATE_CAPACITANCE;
        rate_down = GATE_PULL_DOWN_LIMIT / GATE_CAPACITANCE;
        if (omega * STEP_S < 0.5) begin
            acceleration = omega * omega * (follower_target(vea) - gate)
                           - 2.0 * damping * omega * gate_rate;
            gate_rate    = gate_rate + STEP_S * acceleration;
        end else begin
            // A step this coarse would make the pair unstable, and the pair
            // settles within it anyway, so the gate goes to its target.
            gate_rate = (follower_target(vea) - gate) / STEP_S;
        end
        if (gate_rate > rate_up) gate_rate = rate_up;
        if (gate_rate < -rate_down) gate_rate = -rate_down;
        gate = gate + STEP_S * gate_rate;
        if (gate > vin) begin
            gate      = vin;
            gate_rate = 0.0;
        end

        // The follower holds the gate and its own input at vin until ok.
        if (!ok) begin
            vea       = vin;
            lead_1    = 0.0;
            lead_2    = 0.0;
            gate      = vin;
            gate_rate = 0.0;
        end

        // output node, Cout behind its ESR
        pass_current = pass_current_at(vin - gate, vout);
        cap_current  = pass_current - iload - vout / LADDER_RESISTANCE;
        vcap  = vcap + STEP_S * cap_current / OUTPUT_CAPACITANCE;
        if (vcap < 0.0) vcap = 0.0;
        vout  = vcap + OUTPUT_ESR * cap_current;
        sense = SENSE_RATIO * vout;
        iq    = QUIESCENT_CURRENT + (cmp_en === 1'b1 ? COMPARATOR_CURRENT : 0.0)
                + (1.0 + FOLLOWER_LOAD_SHARE) * pass_current - iload;
    endtask

    // Inputs given by a testbench's own initial blocks arrive in any order at
    // time 0, so the state is settled again whenever one of them changes then.
    initial begin
        cmp_out = 1'b0;
        settle();
        #0 settle();
        forever begin
            #(STEP_NS) advance();
        end
    end

    always @(vin, vref, iload, trim) begin
        if ($realtime == 0.0) settle();
    end

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------
    // The decision appears 10 ns after the edge, as the latch's output does,
    // so logic clocked on the same edge samples the previous decision.
    always @(posedge cmp_clk) begin
        if (cmp_en === 1'b1) cmp_out <= #10 (sense + COMPARATOR_OFFSET > vtgt);
    end

    always @(cmp_en) begin
        if (cmp_en !== 1'b1) cmp_out <= #10 1'b0;
    end

endmodule
