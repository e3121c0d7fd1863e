//------------------------------------------------------------------------------
// giatherm_model.sv  real-number model of front end and modulator
//------------------------------------------------------------------------------
// Parameters are read from the file named by +model_params=FILE. The file is
// written by the parameter command from the corner's own block simulations.

`timescale 1ns / 1ps

module giatherm_model (
    input  logic       clk,
    input  logic       rst,
    input  logic       swap,
    input  logic [4:0] trim,
    input  real        temperature,   // C
    input  real        vdd,           // V
    output logic       bs,
    output logic       bs_b,
    output real        v1,            // first integrator, differential
    output real        v2,            // second integrator, differential
    output real        step_vbe,      // v1 step of the selected VBE branch
    output real        step_dvbe      // v1 step of the selected dVBE branch
);

    //--- constants -------------------------------------------------------------
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam real KELVIN    = 273.15;
    localparam int  SUPPLIES  = 3;

    //--- parameters ------------------------------------------------------------
    // Tables hold one value for each supply and swap state, [table][2 k + s].
    localparam int VG0 = 0, VBE_REF = 1, ETA = 2, LN_RATIO = 3, LN_SLOPE = 4,
                   GAIN_VBE = 5, GAIN_DVBE = 6, GAIN_SLOPE = 7, GAIN_CURVE = 8,
                   FIXED_VBE = 9, FIXED_DVBE = 10, TABLES = 11;

    real t_ref;                                  // K, reference of the VBE fit
    real supply  [0:SUPPLIES-1];
    real tables  [0:TABLES-1][0:2*SUPPLIES-1];
    real trim_ln [0:5*SUPPLIES-1];               // ln of each trim bit's current step, [5 k + b]
    real cv, cs, cint;                           // F, a side
    real ota_gain, ota_offset;                   // V/V, V
    real int2_gain, adder_v1, adder_v2;
    real cmp_offset;                             // V, at the comparator input
    localparam int SLOTS = 10 + SUPPLIES + 5 * SUPPLIES + TABLES * 2 * SUPPLIES;
    bit  filled [0:SLOTS-1];

    // linear in the supply between the three measured supplies
    function automatic real between(input real low, input real high, input int k, input real v);
        return low + (high - low) * (v - supply[k]) / (supply[k+1] - supply[k]);
    endfunction

    function automatic real pick(input int id, input int s, input real v);
        if (v <= supply[0]) return tables[id][s];
        if (v >= supply[SUPPLIES-1]) return tables[id][2*(SUPPLIES-1) + s];
        for (int k = 0; k < SUPPLIES - 1; k++)
            if (v <= supply[k+1]) return between(tables[id][2*k + s], tables[id][2*k + 2 + s], k, v);
        return tables[id][2*(SUPPLIES-1) + s];
    endfunction

    function automatic real pick_trim(input int b, input real v);
        if (v <= supply[0]) return trim_ln[b];
        if (v >= supply[SUPPLIES-1]) return trim_ln[5*(SUPPLIES-1) + b];
        for (int k = 0; k < SUPPLIES - 1; k++)
            if (v <= supply[k+1]) return between(trim_ln[5*k + b], trim_ln[5*k + 5 + b], k, v);
        return trim_ln[5*(SUPPLIES-1) + b];
    endfunction

    //--- parameter file --------------------------------------------------------
    // Each line is NAME VALUE, with NAME.SUPPLY.SWAP or NAME.SUPPLY.BIT for the
    // tables. Every name must appear exactly once, so a short file stops the run.
    task automatic store(input string name, input real value);
        string base;
        int    first, second, dot, slot, id;
        base = name; first = -1; second = -1;
        dot = -1;
        for (int i = 0; i < name.len(); i++) if (name[i] == ".") begin dot = i; break; end
        if (dot >= 0) begin
            base = name.substr(0, dot - 1);
            if (name.len() != dot + 4 || name[dot+2] != ".")
                $fatal(1, "model: bad parameter name %s", name);
            first  = name[dot+1] - "0";
            second = name[dot+3] - "0";
            if (first < 0 || first >= SUPPLIES || second < 0 || second > 4)
                $fatal(1, "model: bad parameter index in %s", name);
        end
        slot = -1;
        id = -1;
        if      (base == "t_ref")      begin t_ref = value;      slot = 0; end
        else if (base == "cv")         begin cv = value;         slot = 1; end
        else if (base == "cs")         begin cs = value;         slot = 2; end
        else if (base == "cint")       begin cint = value;       slot = 3; end
        else if (base == "ota_gain")   begin ota_gain = value;   slot = 4; end
        else if (base == "ota_offset") begin ota_offset = value; slot = 5; end
        else if (base == "int2_gain")  begin int2_gain = value;  slot = 6; end
        else if (base == "adder_v1")   begin adder_v1 = value;   slot = 7; end
        else if (base == "adder_v2")   begin adder_v2 = value;   slot = 8; end
        else if (base == "cmp_offset") begin cmp_offset = value; slot = 9; end
        else if (base == "supply" && first >= 0) begin
            supply[first] = value;
            slot = 10 + first;
        end else if (base == "trim_ln" && first >= 0) begin
            trim_ln[5*first + second] = value;
            slot = 10 + SUPPLIES + 5*first + second;
        end else begin
            if      (base == "vg0")        id = VG0;
            else if (base == "vbe_ref")    id = VBE_REF;
            else if (base == "eta")        id = ETA;
            else if (base == "ln_ratio")   id = LN_RATIO;
            else if (base == "ln_slope")   id = LN_SLOPE;
            else if (base == "gain_vbe")   id = GAIN_VBE;
            else if (base == "gain_dvbe")  id = GAIN_DVBE;
            else if (base == "gain_slope") id = GAIN_SLOPE;
            else if (base == "gain_curve") id = GAIN_CURVE;
            else if (base == "fixed_vbe")  id = FIXED_VBE;
            else if (base == "fixed_dvbe") id = FIXED_DVBE;
            else $fatal(1, "model: unknown parameter %s", name);
            if (first < 0 || second > 1) $fatal(1, "model: bad supply or swap index in %s", name);
            tables[id][2*first + second] = value;
            slot = 10 + SUPPLIES + 5 * SUPPLIES + id * 2 * SUPPLIES + 2 * first + second;
        end
        if ((first < 0) != (slot < 10)) $fatal(1, "model: bad parameter name %s", name);
        if (filled[slot]) $fatal(1, "model: parameter %s given twice", name);
        filled[slot] = 1'b1;
    endtask

    task automatic load(input string path);
        int    fd, count;
        string name;
        real   value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
        while (!$feof(fd)) begin
            name = "";
            count = $fscanf(fd, "%s %g\n", name, value);
            if (name == "" && count <= 0) continue;
            if (name.len() > 0 && name[0] == "#") begin
                void'($fgets(name, fd));
                continue;
            end
            if (count != 2) $fatal(1, "model: unreadable line at %s in %s", name, path);
            store(name, value);
        end
        $fclose(fd);
        count = 0;
        for (int i = 0; i < SLOTS; i++)
            if (!filled[i]) count++;
        if (count > 0) $fatal(1, "model: %s lacks %0d of its %0d parameters", path, count, SLOTS);
        for (int k = 1; k < SUPPLIES; k++)
            if (supply[k] <= supply[k-1]) $fatal(1, "model: supplies not in rising order");
        if (cv <= 0 || cs <= 0 || cint <= 0 || ota_gain <= 0)
            $fatal(1, "model: capacitors and OTA gain must be positive");
    endtask

    initial begin
        string path;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "model: no +model_params=FILE");
        load(path);
    end

    //--- front end ---------------------------------------------------------------
    function automatic real thermal_voltage(input real kelvin);
        return BOLTZMANN * kelvin / CHARGE;
    endfunction

    // ln(I(code)/I(16)), from each bit's measured step
    function automatic real trim_current_ln(input logic [4:0] code, input real v);
        real total;
        total = 0.0;
        for (int b = 0; b < 5; b++)
            total += (real'(code[b]) - (b == 4 ? 1.0 : 0.0)) * pick_trim(b, v);
        return total;
    endfunction

    function automatic real vbe(input real celsius, input logic [4:0] code, input int s, input real v);
        real kelvin, vt, g0, vr;
        kelvin = celsius + KELVIN;
        vt = thermal_voltage(kelvin);
        g0 = pick(VG0, s, v);
        vr = pick(VBE_REF, s, v);
        return g0 - (g0 - vr) * kelvin / t_ref
               - pick(ETA, s, v) * vt * $ln(kelvin / t_ref)
               + vt * trim_current_ln(code, v);
    endfunction

    function automatic real dvbe(input real celsius, input int s, input real v);
        real kelvin;
        kelvin = celsius + KELVIN;
        return thermal_voltage(kelvin) * (pick(LN_RATIO, s, v) + pick(LN_SLOPE, s, v) * (kelvin - t_ref));
    endfunction

    //--- branch charges ----------------------------------------------------------
    function automatic real charge_vbe(input real celsius, input logic [4:0] code, input int s, input real v);
        return pick(GAIN_VBE, s, v) * 2.0 * cv * vbe(celsius, code, s, v) + pick(FIXED_VBE, s, v);
    endfunction

    function automatic real charge_dvbe(input real celsius, input int s, input real v);
        real gain, offset;
        offset = celsius + KELVIN - t_ref;
        gain = pick(GAIN_DVBE, s, v) + pick(GAIN_SLOPE, s, v) * offset + pick(GAIN_CURVE, s, v) * offset * offset;
        return gain * 2.0 * cs * dvbe(celsius, s, v) + pick(FIXED_DVBE, s, v);
    endfunction

    //--- loop ----------------------------------------------------------------------
    logic q;            // latched comparator decision
    logic swq;          // swap, re-timed in p1
    real  v1_sampled;   // v1 as int2 samples it in p1

    // The swap latch is transparent while clk is high (p1).
    always @(clk or swap) if (clk) swq = swap;

    assign bs   = q ^ swq;
    assign bs_b = ~bs;

    initial begin
        q = 1'b0; v1 = 0.0; v2 = 0.0; v1_sampled = 0.0;
        step_vbe = 0.0; step_dvbe = 0.0;
    end

    // p2 ends: strobe on the feed-forward sum, then int2 samples v1 in p1.
    always @(posedge clk or posedge rst) begin
        if (rst) q <= 1'b0;
        else     q <= (adder_v1 * v1 - adder_v2 * v2 + cmp_offset) > 0.0;
        v1_sampled <= v1;
    end

    // The branch charges of both swap states are evaluated again only when
    // temperature, supply or trim code move.
    real  charge_v [0:1];
    real  charge_s [0:1];
    real  last_temperature, last_vdd;
    logic [4:0] last_trim;
    bit   stale = 1'b1;

    // p2 begins: the selected branch moves its charge into int1, int2 integrates.
    // The branch steps are those of the summing node at offset ota_offset with
    // an OTA of finite gain, so int1 also leaks a little each cycle.
    always @(negedge clk) begin
        real c_sel, feedback, leak, sign;
        int  s;
        if (stale || temperature != last_temperature || vdd != last_vdd || trim !== last_trim) begin
            for (int k = 0; k < 2; k++) begin
                charge_v[k] = charge_vbe(temperature, trim, k, vdd);
                charge_s[k] = charge_dvbe(temperature, k, vdd);
            end
            last_temperature = temperature;
            last_vdd = vdd;
            last_trim = trim;
            stale = 1'b0;
        end
        s = swq ? 1 : 0;
        sign = swq ? -1.0 : 1.0;
        step_vbe  = -sign * charge_v[s] / cint + cv / cint * ota_offset;
        step_dvbe =  sign * charge_s[s] / cint + cs / cint * ota_offset;
        c_sel = bs ? cv : cs;
        feedback = 1.0 + (1.0 + c_sel / cint) / ota_gain;
        leak = (c_sel / cint) / ota_gain / feedback;
        if (rst) begin
            v1 = 0.0;
            v2 = 0.0;
        end else begin
            v1 = v1 * (1.0 - leak) + (bs ? step_vbe : step_dvbe) / feedback;
            v2 = v2 - int2_gain * v1_sampled;
        end
    end

endmodule
