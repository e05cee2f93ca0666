// Real-number model of voutmixdac: ten cells, each with its data switch pair, two quad halves with their
// common-source nodes and bleeds, and two cascodes with their source nodes, the shared source gate (vbsrc), the
// LO at the quad gates and the loaded outputs. The terms come from the block benches at one corner.
//
//   +terms=FILE    name value lines (SI units)
//   +codes=FILE    record length, then one code a line
//   +lead_in=N     samples before the record, taken from the record's end
//   +out=FILE      v(outp) - v(outn), 64 points an LO period over the record
module voutmixdac_model;

    localparam real SAMPLE_PERIOD = 1.0 / 305.0e6;
    localparam int  LO_PER_SAMPLE = 8;
    localparam real LO_PERIOD = SAMPLE_PERIOD / LO_PER_SAMPLE;
    localparam int  POINTS_PER_LO = 64;
    localparam int  STEPS_PER_POINT = 2;
    localparam int  STEPS_PER_LO = POINTS_PER_LO * STEPS_PER_POINT;
    localparam real STEP = LO_PERIOD / STEPS_PER_LO;
    localparam int  CELLS = 10;
    localparam int  WEIGHTS = 4;
    localparam int  MAX_RECORD = 8192;

    // terms, index 0 to 3 for weights 8, 4, 2, 1
    real vddo, r_load, c_out, v_out_ref, ut;
    real lo_amp, lo_edge, vlo_cm, vcas;
    real t_switch [WEIGHTS];
    real t_steer [WEIGHTS];
    real i_cell [WEIGHTS];
    real lambda [WEIGHTS];
    real i_bleed [WEIGHTS];
    real c_cs [WEIGHTS];
    real c_x [WEIGHTS];

    // shared source gate: its node, its coupling from each switching cell's common-source dip, and the sources'
    // transconductance per ampere; the switch crossing's delay per retimer switching on the same ck2 edge
    real c_bias, g_bias, src_gm, t_switch_load;
    real c_kick [WEIGHTS];

    // common-source dip of a switching cell below its level, every sixteenth of an LO period from 1.5 LO
    // periods before its switch crossing to one after it; both ends of the table are zero
    localparam int  DIP_STEPS_PER_LO = 16;
    localparam int  DIP_POINTS = 41;
    localparam real DIP_START = -1.5 * LO_PERIOD;
    real dip_table [WEIGHTS][DIP_POINTS];

    // device laws, quad devices 0 to 3 and cascodes 4 to 7
    localparam int QUAD = 0;
    localparam int CASCODE = WEIGHTS;
    real law_is [2 * WEIGHTS];
    real law_vt [2 * WEIGHTS];
    real law_n [2 * WEIGHTS];
    real slope_scale [2 * WEIGHTS];

    int  codes [MAX_RECORD];
    int  length;

    // cells 0 to 6 are the thermometer cells, 7 to 9 the binary cells of weight 4, 2 and 1
    function automatic int weight_index(int index);
        return index < 7 ? 0 : index - 6;
    endfunction

    function automatic int cell_bit(int code, int index);
        return index < 7 ? int'((code >> 3) > index) : (code >> (9 - index)) & 1;
    endfunction

    // EKV: i = is ln(1 + exp((vgs - vt) / 2 n ut))^2. The logarithm and its slope come from tables with 1/64
    // steps, because exp and ln at every step of every node cost most of the run time.
    localparam int  TABLE_POINTS = 5121;
    localparam real TABLE_LIMIT = 40.0;
    localparam real TABLE_STEP = 2.0 * TABLE_LIMIT / (TABLE_POINTS - 1);
    real softplus_table [TABLE_POINTS];
    real logistic_table [TABLE_POINTS];

    function automatic real softplus(real y);
        if (y > 40.0) return y;
        if (y < -40.0) return $exp(y);
        return $ln(1.0 + $exp(y));
    endfunction

    task automatic fill_tables();
        for (int device = 0; device < 2 * WEIGHTS; device++) slope_scale[device] = 1.0 / (2.0 * law_n[device] * ut);
        for (int k = 0; k < TABLE_POINTS; k++) begin
            real y = -TABLE_LIMIT + k * TABLE_STEP;
            softplus_table[k] = softplus(y);
            logistic_table[k] = 1.0 / (1.0 + $exp(-y));
        end
    endtask

    // drain current and its slope against vgs
    function automatic void transistor(int device, real vgs, output real current, output real slope);
        real y = (vgs - law_vt[device]) * slope_scale[device];
        real plus, share;
        if (y >= TABLE_LIMIT) begin
            plus = y;
            share = 1.0;
        end else if (y <= -TABLE_LIMIT) begin
            plus = $exp(y);
            share = plus;
        end else begin
            real position = (y + TABLE_LIMIT) * (1.0 / TABLE_STEP);
            int k = int'($floor(position));
            real fraction = position - k;
            if (k >= TABLE_POINTS - 1) begin
                k = TABLE_POINTS - 2;
                fraction = 1.0;
            end
            plus = softplus_table[k] + fraction * (softplus_table[k + 1] - softplus_table[k]);
            share = logistic_table[k] + fraction * (logistic_table[k + 1] - logistic_table[k]);
        end
        current = law_is[device] * plus * plus;
        slope = 2.0 * law_is[device] * plus * share * slope_scale[device];
    endfunction

    // the vgs that carries a current, the inverse of the law above
    function automatic real gate_drive(int device, real current);
        real root = $sqrt(current / law_is[device]);
        real y = root > 40.0 ? root : $ln($exp(root) - 1.0);
        return law_vt[device] + 2.0 * law_n[device] * ut * y;
    endfunction

    // LO at the quad gates: a trapezoid rising through zero at the start of every LO period, edge 0 to 100 %
    // of lo_edge / 0.6, as the 20 to 80 % edge of a straight ramp. The phase is counted in steps, so that a
    // square LO flips on exactly the step of its crossing.
    function automatic real lo_shape(int phase);
        real u = phase * STEP;
        real half = lo_edge / 0.6 / 2.0;
        real x = u < LO_PERIOD / 4 ? u : (u < 3 * LO_PERIOD / 4 ? LO_PERIOD / 2 - u : u - LO_PERIOD);
        if (half <= 0.0) return phase < STEPS_PER_LO / 2 ? 1.0 : -1.0;
        return x > half ? 1.0 : (x < -half ? -1.0 : x / half);
    endfunction

    // share of the cell current in half a, from the previous bit to the new one around the switch time
    function automatic real steering(real t, real t_edge, real ramp, int old_bit, int new_bit);
        real share;
        if (ramp <= 0.0) share = t >= t_edge ? 1.0 : 0.0;
        else share = t < t_edge - ramp / 2 ? 0.0 : (t > t_edge + ramp / 2 ? 1.0 : (t - t_edge) / ramp + 0.5);
        return old_bit + (new_bit - old_bit) * share;
    endfunction

    // the dip at time u from the switch crossing, linear between the table's points
    function automatic real source_dip(int w, real u);
        real position = (u - DIP_START) * (DIP_STEPS_PER_LO / LO_PERIOD);
        int k = int'($floor(position));
        if (k < 0 || k >= DIP_POINTS - 1) return 0.0;
        return dip_table[w][k] + (position - k) * (dip_table[w][k + 1] - dip_table[w][k]);
    endfunction

    // Newton steps of at most 50 mV, so that an LO edge can't throw a node past its root
    function automatic real limited(real change);
        return change > 0.05 ? 0.05 : (change < -0.05 ? -0.05 : change);
    endfunction

    // Both nodes by backward Euler, solved by Newton from the last step; each returns its devices' currents
    // at the solution. Common-source node: c dv/dt = i(lop - v) + i(lon - v) - i_in.
    function automatic real common_source(int w, real v_old, real v_lop, real v_lon, real i_in,
                                          output real i_lop, output real i_lon);
        real v = v_old;
        real c_step = c_cs[w] / STEP;
        for (int k = 0; k < 40; k++) begin
            real g_lop, g_lon, change;
            transistor(QUAD + w, v_lop - v, i_lop, g_lop);
            transistor(QUAD + w, v_lon - v, i_lon, g_lon);
            change = (c_step * (v - v_old) - i_lop - i_lon + i_in) / (c_step + g_lop + g_lon);
            v = v - limited(change);
            if (change < 1e-7 && change > -1e-7) break;
        end
        return v;
    endfunction

    // cascode source (quad drain) node: c dv/dt = i(vcas - v) - i_quads
    function automatic real cascode_source(int w, real v_old, real i_quads, output real i_cascode);
        real v = v_old;
        real c_step = c_x[w] / STEP;
        for (int k = 0; k < 40; k++) begin
            real g, change;
            transistor(CASCODE + w, vcas - v, i_cascode, g);
            change = (c_step * (v - v_old) - i_cascode + i_quads) / (c_step + g);
            v = v - limited(change);
            if (change < 1e-7 && change > -1e-7) break;
        end
        return v;
    endfunction

    function automatic bit store(string name, real value);
        string weight_names [WEIGHTS] = '{"8", "4", "2", "1"};
        case (name)
            "vddo": vddo = value;
            "r_load": r_load = value;
            "c_out": c_out = value;
            "v_out_ref": v_out_ref = value;
            "ut": ut = value;
            "lo_amp": lo_amp = value;
            "lo_edge": lo_edge = value;
            "vlo_cm": vlo_cm = value;
            "vcas": vcas = value;
            // the binary cells' retimers carry equal gate loads, so weight 1 times all three
            "t_switch_8": t_switch[0] = value;
            "t_switch_1": begin t_switch[1] = value; t_switch[2] = value; t_switch[3] = value; end
            "t_steer_8": t_steer[0] = value;
            "t_steer_1": begin t_steer[1] = value; t_steer[2] = value; t_steer[3] = value; end
            "t_switch_load": t_switch_load = value;
            "c_bias": c_bias = value;
            "g_bias": g_bias = value;
            "src_gm": src_gm = value;
            // The smaller cells' quad drain capacitance reads up to twice its share in a small-signal pass, but
            // with a running LO every weight's output lags the LO by the same time on transistors, so the
            // weight-8 cell's is scaled to the others.
            "c_x_8": for (int w = 0; w < WEIGHTS; w++) c_x[w] = value / (1 << w);
            default: begin
                // the binary cells take the weight-1 cell's dip, because their pairs scale with their sources
                for (int k = 1; k < DIP_POINTS - 1; k++) begin
                    if (name == $sformatf("dip_8_%0d", k)) begin dip_table[0][k] = value; return 1; end
                    if (name == $sformatf("dip_1_%0d", k)) begin
                        for (int w = 1; w < WEIGHTS; w++) dip_table[w][k] = value;
                        return 1;
                    end
                end
                for (int w = 0; w < WEIGHTS; w++) begin
                    string suffix = {"_", weight_names[w]};
                    if (name == {"i_cell", suffix}) begin i_cell[w] = value; return 1; end
                    if (name == {"lambda", suffix}) begin lambda[w] = value; return 1; end
                    if (name == {"i_bleed", suffix}) begin i_bleed[w] = value; return 1; end
                    if (name == {"c_cs", suffix}) begin c_cs[w] = value; return 1; end
                    if (name == {"c_kick", suffix}) begin c_kick[w] = value; return 1; end
                    if (name == {"ekv_is", suffix}) begin law_is[QUAD + w] = value; return 1; end
                    if (name == {"ekv_vt", suffix}) begin law_vt[QUAD + w] = value; return 1; end
                    if (name == {"ekv_n", suffix}) begin law_n[QUAD + w] = value; return 1; end
                    if (name == {"cas_is", suffix}) begin law_is[CASCODE + w] = value; return 1; end
                    if (name == {"cas_vt", suffix}) begin law_vt[CASCODE + w] = value; return 1; end
                    if (name == {"cas_n", suffix}) begin law_n[CASCODE + w] = value; return 1; end
                end
                return 0;
            end
        endcase
        return 1;
    endfunction

    task automatic read_terms(string path);
        int file = $fopen(path, "r");
        string name;
        real value;
        int found = 0;
        if (file == 0) $fatal(1, "no terms file %s", path);
        while ($fscanf(file, "%s %f", name, value) == 2) found += int'(store(name, value));
        $fclose(file);
        // 18 single terms, 11 a weight and two dip tables of 39 points; other lines of the file are for the record
        if (found != 140) $fatal(1, "%s holds %0d of the 140 terms", path, found);
        if (c_bias <= 0.0 || g_bias < 0.0) $fatal(1, "%s: the source gate node needs c_bias > 0 and g_bias >= 0", path);
    endtask

    task automatic read_codes(string path);
        int file = $fopen(path, "r");
        if (file == 0) $fatal(1, "no codes file %s", path);
        if ($fscanf(file, "%d", length) != 1 || length < 1 || length > MAX_RECORD)
            $fatal(1, "%s has no record length", path);
        for (int n = 0; n < length; n++)
            if ($fscanf(file, "%d", codes[n]) != 1 || codes[n] < 0 || codes[n] > 63)
                $fatal(1, "%s: code %0d missing or out of range", path, n);
        $fclose(file);
    endtask

    // node voltages: common sources of halves a and b, cascode sources of sides p and n
    real v_cs_a [CELLS];
    real v_cs_b [CELLS];
    real v_x_p [CELLS];
    real v_x_n [CELLS];
    real v_outp, v_outn;
    real v_bias;
    real v_dip [CELLS];

    task automatic run();
        string terms_path, codes_path, out_path;
        int lead_in, out, samples;
        real t, v_lop, v_lon, decay, bias_decay;

        if (!$value$plusargs("terms=%s", terms_path)) $fatal(1, "+terms= missing");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "+codes= missing");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "+out= missing");
        if (!$value$plusargs("lead_in=%d", lead_in)) lead_in = 2;
        read_terms(terms_path);
        read_codes(codes_path);
        fill_tables();

        // start settled on the code before the first sample, LO high
        for (int index = 0; index < CELLS; index++) begin
            int w = weight_index(index);
            int level = cell_bit(codes[(length - lead_in - 1 + 2 * length) % length], index);
            v_cs_a[index] = vlo_cm + lo_amp - gate_drive(QUAD + w, level * i_cell[w] + i_bleed[w]);
            v_cs_b[index] = vlo_cm + lo_amp - gate_drive(QUAD + w, (1 - level) * i_cell[w] + i_bleed[w]);
            v_x_p[index] = vcas - gate_drive(CASCODE + w, level * i_cell[w] + i_bleed[w]);
            v_x_n[index] = vcas - gate_drive(CASCODE + w, (1 - level) * i_cell[w] + i_bleed[w]);
        end
        v_outp = v_out_ref;
        v_outn = v_out_ref;
        decay = c_out > 0.0 ? $exp(-STEP / (r_load * c_out)) : 0.0;
        bias_decay = $exp(-STEP * g_bias / c_bias);
        v_bias = 0.0;
        for (int index = 0; index < CELLS; index++) v_dip[index] = 0.0;
        for (int w = 0; w < WEIGHTS; w++) begin
            dip_table[w][0] = 0.0;
            dip_table[w][DIP_POINTS - 1] = 0.0;
        end

        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "cannot write %s", out_path);
        samples = lead_in + length;
        for (int n = 0; n < samples; n++) begin
            int code = codes[(n - lead_in + 2 * length) % length];
            int previous = codes[(n - lead_in - 1 + 2 * length) % length];
            int next = codes[(n - lead_in + 1 + 2 * length) % length];
            int leader [CELLS];
            int copies [CELLS];
            int switching = 0, switching_next = 0;
            real t_edge [CELLS];
            real t_edge_next [CELLS];

            // Thermometer cells with the same bit in this sample and the last one are run once, because
            // their states differ only by what is left of older samples, which settles within the sample.
            for (int index = 0; index < CELLS; index++) begin
                leader[index] = index;
                for (int other = 0; other < index && index < 7; other++)
                    if (leader[index] == index && cell_bit(previous, other) == cell_bit(previous, index)
                        && cell_bit(code, other) == cell_bit(code, index))
                        leader[index] = other;
                copies[index] = 0;
                copies[leader[index]]++;
                switching += int'(cell_bit(previous, index) != cell_bit(code, index));
                switching_next += int'(cell_bit(code, index) != cell_bit(next, index));
            end

            // Every retimer that switches loads ck2 and delays the crossings of all that switch with it. A dip
            // starts before its crossing, so the next sample's crossings count too.
            for (int index = 0; index < CELLS; index++) begin
                t_edge[index] = t_switch[weight_index(index)] + t_switch_load * switching;
                t_edge_next[index] = SAMPLE_PERIOD + t_switch[weight_index(index)] + t_switch_load * switching_next;
            end

            // t from the sample's start, where the LO rises through zero
            for (int step = 0; step < LO_PER_SAMPLE * STEPS_PER_LO; step++) begin
                real i_p = 0.0, i_n = 0.0;
                real kick = 0.0;
                t = step * STEP;
                v_lop = vlo_cm + lo_amp * lo_shape(step % STEPS_PER_LO);
                v_lon = vlo_cm - lo_amp * lo_shape(step % STEPS_PER_LO);

                // vbsrc below its settled level: c_bias dv/dt = -g_bias v + sum of c_kick d(dip)/dt
                for (int index = 0; index < CELLS; index++) begin
                    int w = weight_index(index);
                    real level = 0.0;
                    if (cell_bit(previous, index) != cell_bit(code, index)) level += source_dip(w, t - t_edge[index]);
                    if (cell_bit(code, index) != cell_bit(next, index)) level += source_dip(w, t - t_edge_next[index]);
                    kick += c_kick[w] * (level - v_dip[index]);
                    v_dip[index] = level;
                end
                v_bias = v_bias * bias_decay + kick / c_bias;

                for (int index = 0; index < CELLS; index++) begin
                    int w = weight_index(index);
                    real share = steering(t, t_edge[index], t_steer[w] / 0.8,
                                          cell_bit(previous, index), cell_bit(code, index));
                    // every source follows vbsrc through its transconductance
                    real current = i_cell[w] * (1.0 + src_gm * v_bias);
                    real a_p, a_n, b_p, b_n, cascode_p, cascode_n;
                    if (copies[index] == 0) continue;
                    v_cs_a[index] = common_source(w, v_cs_a[index], v_lop, v_lon, share * current + i_bleed[w], a_p, a_n);
                    v_cs_b[index] = common_source(w, v_cs_b[index], v_lop, v_lon, (1.0 - share) * current + i_bleed[w], b_p, b_n);
                    // the b quad is cross-coupled, and each side's current follows its own voltage
                    v_x_p[index] = cascode_source(w, v_x_p[index], a_p + b_n, cascode_p);
                    v_x_n[index] = cascode_source(w, v_x_n[index], a_n + b_p, cascode_n);
                    i_p += copies[index] * cascode_p * (1.0 + lambda[w] * (v_outp - v_out_ref));
                    i_n += copies[index] * cascode_n * (1.0 + lambda[w] * (v_outn - v_out_ref));
                end

                // outputs: 25 ohm to vddo against the output capacitance, exact for a held current
                v_outp = vddo - r_load * i_p + (v_outp - vddo + r_load * i_p) * decay;
                v_outn = vddo - r_load * i_n + (v_outn - vddo + r_load * i_n) * decay;

                if (n >= lead_in && step % STEPS_PER_POINT == 0)
                    $fwrite(out, "%.9e\n", v_outp - v_outn);
            end

            for (int index = 0; index < CELLS; index++) begin
                v_cs_a[index] = v_cs_a[leader[index]];
                v_cs_b[index] = v_cs_b[leader[index]];
                v_x_p[index] = v_x_p[leader[index]];
                v_x_n[index] = v_x_n[leader[index]];
            end
        end
        $fclose(out);
    endtask

    initial begin
        run();
        $finish;
    end

endmodule
