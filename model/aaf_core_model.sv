// ---------------------------------------------------------------------------
// aaf_core_model.sv   real-number model of the anti-alias channel
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// FILTER_ORDER 2 is the channel's biquad, and 3 the variant's first-order
// section ahead of a biquad with Q = 1, whose range30 switches the banks in.
module aaf_core_model #(
    parameter int FILTER_ORDER = 2
) (
    input  real        vdd,
    input  real        temp_c,
    input  real        iptat,
    input  real        inp,
    input  real        inm,
    output real        outp,
    output real        outm,
    output real        vcm,
    input  logic [5:0] code,
    input  logic       cal_en,
    input  logic       phi_clk,
    input  logic       int_rst,
    input  logic       chop,
    input  logic       strobe,
    input  logic       range30,
    output logic       comp
);

    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;   // V/K
    localparam real KELVIN           = 273.15;
    localparam real PI               = 3.14159265358979;
    localparam real STEP_NS          = 10.0;           // filter integration step
    localparam real COMP_DELAY_NS    = 300.0;          // StrongARM regeneration budget
    localparam int  SCAN_STEPS       = 800;            // cutoff scan, 1 Hz to 100 MHz
    localparam real SCAN_DECADES     = 8.0;

    // -----------------------------------------------------------------------
    // Parameters, from the block runs of the model bench
    // -----------------------------------------------------------------------
    // Design counts
    real main_units;        // unit inverters in a main inverter of the replica
    real c1_units;          // MIM squares of C1, floating across the internal node
    real c2_units;          // MIM squares of C2, floating across the output
    real cs_units;          // MIM squares of Cs, besides its trim square
    real k_topology;        // packets of Cs a clock cycle, fixed by the switches
    real packet_transfer;   // share of each Cs packet that the integrators take

    // Capacitors, from single squares of the kit's MIM
    real c_unit;            // one square of C1, C2 and Cs, F
    real c_trim;            // trim square and plate load of Cs, F
    real c_integrator;      // integrating capacitance seen by the difference, F
    real c_load;            // output load, each side, F

    // Unit current and gm, from the DAC and the replica over codes
    real dac_gain;          // DAC output over iptat (32 + code) / 64
    real slope_n;           // slope factor of a unit inverter taken as one device
    real ispec;             // specific current of a unit inverter, A
    real fit_temp_c;        // temperature of the code fit
    real tc_slope;          // relative change of slope_n, 1/K
    real fit_vdd;           // supply of the code fit
    real supply_coeff;      // relative change of gm with vdd, 1/V

    // Array two-port at the filter nodes, relative to the replica's gm
    real gm1_ratio;         // input transconductor
    real gm2_ratio;         // feedback into the internal node, negative
    real gm3_ratio;         // internal node to the output
    real g1_ratio;          // internal node conductance
    real g4_ratio;          // output conductance, Gm4 with the load residue
    real c_node1;           // array capacitance on the internal node, differential, F
    real c_node2;           // array capacitance on the output, differential, F

    // Calibration front end
    real dv_replica;        // test voltage at the replica gates, V
    real dv_cs;             // test voltage across Cs, V
    real vcm_level;         // common-mode output, V

    // Third-order variant: first-order section, trim squares and range banks
    real c3_units;          // MIM squares of C3, floating across the first node
    real c1_trim;           // trim square of C1, F
    real c2_trim;           // trim square of C2, F
    real c3_trim;           // trim square of C3, F
    real bank_units;        // MIM squares of each node's 30 kHz bank
    real c_bank_trim;       // trim square of each bank, F
    real gm5_ratio;         // input transconductor of the first-order section
    real g3_ratio;          // first node conductance, Gm6 with the load residue
    real c_node3;           // array capacitance on the first node, differential, F

    // Bench settings
    real comp_offset = 0.0; // comparator input offset, V

    // -----------------------------------------------------------------------
    // Parameter file
    // -----------------------------------------------------------------------
    // The first CHANNEL_PARAMETERS names belong to both orders, the rest to
    // the third order alone.
    localparam int CHANNEL_PARAMETERS = 27;
    localparam int PARAMETERS         = 36;
    localparam int USED               = FILTER_ORDER == 3 ? PARAMETERS : CHANNEL_PARAMETERS;
    string NAMES [PARAMETERS] = '{
        "main_units", "c1_units", "c2_units", "cs_units", "k_topology",
        "c_unit", "c_trim", "c_integrator", "c_load",
        "dac_gain", "slope_n", "ispec", "fit_temp_c", "tc_slope", "fit_vdd", "supply_coeff",
        "gm1_ratio", "gm2_ratio", "gm3_ratio", "g1_ratio", "g4_ratio", "c_node1", "c_node2",
        "dv_replica", "dv_cs", "vcm_level", "packet_transfer",
        "c3_units", "c1_trim", "c2_trim", "c3_trim", "bank_units", "c_bank_trim",
        "gm5_ratio", "g3_ratio", "c_node3"
    };
    bit loaded = 0;

    task automatic assign_parameter(input int index, input real value);
        case (index)
            0:  main_units   = value;
            1:  c1_units     = value;
            2:  c2_units     = value;
            3:  cs_units     = value;
            4:  k_topology   = value;
            5:  c_unit       = value;
            6:  c_trim       = value;
            7:  c_integrator = value;
            8:  c_load       = value;
            9:  dac_gain     = value;
            10: slope_n      = value;
            11: ispec        = value;
            12: fit_temp_c   = value;
            13: tc_slope     = value;
            14: fit_vdd      = value;
            15: supply_coeff = value;
            16: gm1_ratio    = value;
            17: gm2_ratio    = value;
            18: gm3_ratio    = value;
            19: g1_ratio     = value;
            20: g4_ratio     = value;
            21: c_node1      = value;
            22: c_node2      = value;
            23: dv_replica   = value;
            24: dv_cs        = value;
            25: vcm_level    = value;
            26: packet_transfer = value;
            27: c3_units     = value;
            28: c1_trim      = value;
            29: c2_trim      = value;
            30: c3_trim      = value;
            31: bank_units   = value;
            32: c_bank_trim  = value;
            33: gm5_ratio    = value;
            34: g3_ratio     = value;
            35: c_node3      = value;
        endcase
    endtask

    // Every name must appear exactly once, so a short or garbled file stops
    // the run instead of leaving a parameter at zero.
    initial begin : load
        string path, line, name;
        int    file, count, found;
        bit    seen [PARAMETERS];
        real   value;

        if (FILTER_ORDER != 2 && FILTER_ORDER != 3)
            $fatal(1, "aaf_core_model: FILTER_ORDER %0d, not 2 or 3", FILTER_ORDER);
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "aaf_core_model: no +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "aaf_core_model: can't open %s", path);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) $fatal(1, "aaf_core_model: %s: unreadable line %s", path, line);
            found = -1;
            for (int index = 0; index < USED; index++)
                if (NAMES[index] == name) found = index;
            if (found < 0)
                $fatal(1, "aaf_core_model: %s: %s is no parameter of order %0d", path, name, FILTER_ORDER);
            if (seen[found]) $fatal(1, "aaf_core_model: %s: %s given twice", path, name);
            seen[found] = 1;
            assign_parameter(found, value);
        end
        $fclose(file);
        for (int index = 0; index < USED; index++)
            if (!seen[index]) $fatal(1, "aaf_core_model: %s: no value for %s", path, NAMES[index]);
        loaded = 1;
    end

    // -----------------------------------------------------------------------
    // Unit current and gm
    // -----------------------------------------------------------------------
    // The DAC scales the PTAT reference, and each unit inverter carries the
    // unit current with its input at vcm.
    function automatic real unit_current(input real code_value);
        return dac_gain * iptat * (32.0 + code_value) / 64.0;
    endfunction

    // EKV interpolation from weak to moderate inversion. The specific current
    // follows mobility times UT squared, so it grows as the square root of T.
    function automatic real replica_gm(input real code_value);
        real kelvin, thermal_voltage, slope, specific, current, inversion;
        kelvin          = temp_c + KELVIN;
        thermal_voltage = BOLTZMANN_OVER_Q * kelvin;
        slope           = slope_n * (1.0 + tc_slope * (temp_c - fit_temp_c));
        specific        = ispec * $sqrt(kelvin / (fit_temp_c + KELVIN));
        current         = unit_current(code_value);
        inversion       = current / specific;
        return main_units * current / (slope * thermal_voltage)
               * 2.0 / (1.0 + $sqrt(1.0 + 4.0 * inversion))
               * (1.0 + supply_coeff * (vdd - fit_vdd));
    endfunction

    // -----------------------------------------------------------------------
    // Filter nodes
    // -----------------------------------------------------------------------
    // Node equations, differential, with the cells scaled from the replica.
    // The biquad's input u is vin in the channel and vw in the variant:
    //   (C3 + Cw) dvw/dt = Gm5 vin - g3 vw
    //   (C1 + Cx) dvx/dt = Gm1 u + Gm2 vy - g1 vx
    //   (C2 + Cy) dvy/dt = Gm3 vx - g4 vy
    // Each node of the variant adds its own trim square, and at range30 its
    // bank of squares with the bank's trim square.
    function automatic real bank_cap();
        if (range30 !== 1'b0 && range30 !== 1'b1) $fatal(1, "aaf_core_model: range30 is %b", range30);
        return range30 ? bank_units * c_unit + c_bank_trim : 0.0;
    endfunction

    function automatic real node1_cap();
        if (FILTER_ORDER == 2) return c1_units * c_unit + c_node1;
        return c1_units * c_unit + c1_trim + bank_cap() + c_node1;
    endfunction

    function automatic real node2_cap();
        if (FILTER_ORDER == 2) return c2_units * c_unit + c_node2 + c_load / 2.0;
        return c2_units * c_unit + c2_trim + bank_cap() + c_node2 + c_load / 2.0;
    endfunction

    function automatic real node3_cap();
        return c3_units * c_unit + c3_trim + bank_cap() + c_node3;
    endfunction

    // -----------------------------------------------------------------------
    // Response
    // -----------------------------------------------------------------------
    function automatic real dc_gain();
        real gm, g1, g4, biquad;
        gm = replica_gm(code);
        g1 = g1_ratio * gm;
        g4 = g4_ratio * gm;
        biquad = gm1_ratio * gm3_ratio * gm * gm / (g1 * g4 - gm2_ratio * gm3_ratio * gm * gm);
        return FILTER_ORDER == 3 ? biquad * gm5_ratio / g3_ratio : biquad;
    endfunction

    // |H(jw)|^2 over its DC value. The biquad gives c^2 / ((c - a w^2)^2 + b^2 w^2),
    // with a = C1 C2, b = C1 g4 + C2 g1 and c = g1 g4 - Gm2 Gm3, and the
    // first-order section 1 / (1 + (w C3 / g3)^2).
    function automatic real relative_power(input real freq_hz);
        real gm, w, a, b, c, first;
        gm = replica_gm(code);
        w  = 2.0 * PI * freq_hz;
        a  = node1_cap() * node2_cap();
        b  = node1_cap() * g4_ratio * gm + node2_cap() * g1_ratio * gm;
        c  = g1_ratio * g4_ratio * gm * gm - gm2_ratio * gm3_ratio * gm * gm;
        first = FILTER_ORDER == 3 ? 1.0 + (w * node3_cap() / (g3_ratio * gm)) ** 2 : 1.0;
        return c * c / (((c - a * w * w) ** 2 + b * b * w * w) * first);
    endfunction

    // The biquad's -3 dB point in closed form. The third order is found as
    // the first fall below half power on a log scan from 1 Hz, then bisected.
    function automatic real cutoff_hz();
        real gm, a, b, c, w2, low, high, middle;
        if (FILTER_ORDER == 2) begin
            gm = replica_gm(code);
            a  = node1_cap() * node2_cap();
            b  = node1_cap() * g4_ratio * gm + node2_cap() * g1_ratio * gm;
            c  = g1_ratio * g4_ratio * gm * gm - gm2_ratio * gm3_ratio * gm * gm;
            w2 = (2.0 * a * c - b * b + $sqrt((b * b - 2.0 * a * c) ** 2 + 4.0 * a * a * c * c)) / (2.0 * a * a);
            return $sqrt(w2) / (2.0 * PI);
        end
        low  = 1.0;
        high = 0.0;
        for (int step = 1; step <= SCAN_STEPS && high == 0.0; step++) begin
            middle = 10.0 ** (SCAN_DECADES * step / SCAN_STEPS);
            if (relative_power(middle) < 0.5) high = middle;
            else                              low  = middle;
        end
        if (high == 0.0) $fatal(1, "aaf_core_model: the response never falls 3 dB below its DC value");
        for (int step = 0; step < 60; step++) begin
            middle = $sqrt(low * high);
            if (relative_power(middle) < 0.5) high = middle;
            else                              low  = middle;
        end
        return $sqrt(low * high);
    endfunction

    function automatic real gain_db();
        return 20.0 * $log10(dc_gain());
    endfunction

    function automatic real attenuation_db(input real freq_hz);
        return 10.0 * $log10(relative_power(freq_hz));
    endfunction

    // -----------------------------------------------------------------------
    // Calibration balance
    // -----------------------------------------------------------------------
    // The replica's packet of a clock period against k packets of Cs
    function automatic real cs_total();
        return cs_units * c_unit + c_trim;
    endfunction

    function automatic real imbalance(input real code_value, input real period);
        return k_topology * packet_transfer * cs_total() * dv_cs - replica_gm(code_value) * dv_replica * period;
    endfunction

    // Fractional code at which the replica balances Cs, by bisection over
    // the DAC's range at a 1 MHz clock
    function automatic real balance_code();
        real low, high, middle;
        low  = -32.0;
        high = 95.0;
        for (int step = 0; step < 60; step++) begin
            middle = (low + high) / 2.0;
            if (imbalance(middle, 1.0e-6) > 0.0) low = middle;
            else                                 high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // Cs moved so that the balance falls on code_value, for the logic bench
    task automatic place_balance(input real code_value);
        c_trim = replica_gm(code_value) * dv_replica * 1.0e-6 / (k_topology * packet_transfer * dv_cs)
                 - cs_units * c_unit;
    endtask

    // -----------------------------------------------------------------------
    // Front end: chopped integration and comparator
    // -----------------------------------------------------------------------
    // Chopping reverses the test voltage and exchanges the feedback
    // capacitors, so the difference integrates with one sign in both halves
    // of the window and the offsets, which the model leaves out, cancel.
    real v_int = 0.0;
    real last_edge_ns = -1.0;

    always @(posedge phi_clk or posedge int_rst or negedge cal_en) begin
        if (int_rst || !cal_en)
            v_int = 0.0;
        else if (phi_clk && last_edge_ns >= 0.0)
            v_int = v_int + imbalance(code, ($realtime - last_edge_ns) * 1.0e-9) / c_integrator;
        last_edge_ns = !cal_en ? -1.0 : phi_clk ? $realtime : last_edge_ns;
    end

    initial comp = 1'b0;

    always @(negedge strobe)
        if (cal_en) comp <= #(COMP_DELAY_NS) (v_int + comp_offset > 0.0);

    // -----------------------------------------------------------------------
    // Filter in time
    // -----------------------------------------------------------------------
    real vw = 0.0, vx = 0.0, vy = 0.0;

    initial begin
        outp = 0.0;
        outm = 0.0;
        vcm  = 0.0;
        wait (loaded);
        forever begin
            real gm, dt, vin, u;
            #(STEP_NS);
            dt  = STEP_NS * 1.0e-9;
            gm  = replica_gm(code);
            vin = inp - inm;
            if (FILTER_ORDER == 3) begin
                u  = vw;
                vw = vw + dt * (gm5_ratio * gm * vin - g3_ratio * gm * vw) / node3_cap();
            end
            else
                u = vin;
            vx  = vx + dt * (gm1_ratio * gm * u + gm2_ratio * gm * vy - g1_ratio * gm * vx) / node1_cap();
            vy  = vy + dt * (gm3_ratio * gm * vx - g4_ratio * gm * vy) / node2_cap();
            vcm  = vcm_level;
            outp = vcm + vy / 2.0;
            outm = vcm - vy / 2.0;
        end
    end

endmodule
