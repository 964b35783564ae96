// Betuwa real-number model
`timescale 1ps / 1fs

module betuwa_model #(
    parameter string PARAMS = "model/params/tt_1v80_27c.params",
    parameter real PAD_FF = 250.0,
    parameter real LOAD_OHM = 50.0
) (
    inout  wire       vdd,
    inout  wire       vss,
    input  wire       clk_in,
    output real       out,
    input  wire       tx_en,
    input  wire [2:0] trim_in,
    input  wire       rst_n
);

    localparam int SLOTS = 4;
    localparam int POWERS = 24;
    localparam int WAVE_PS = 4096;
    localparam int QUIET_DEFAULT_PS = 50;
    localparam real SPAN = 6.0;

    // Corner parameters
    string corner;
    real squarer_ps;
    real lead_ps [0:7];
    real step_ps [0:7][1:4];
    real edge_ps;
    real lobe_ma [1:4];
    real mid_ohm;
    real drain_ff;
    real block_ff;
    real out_ff;

    // Figures read by the benches
    int  pulses = 0;
    int  stray_firings = 0;
    int  late_lobes = 0;
    int  unknown_firings = 0;
    int  cut_firings = 0;
    int  last_code = -1;
    real last_fire_ps = -1.0;
    bit  unknown = 1'b0;

    // Drain current of one pulse per code, from 1 ps steps after wave_start_ps
    real wave [0:8*WAVE_PS-1];
    real wave_start_ps [0:7];
    int  wave_length [0:7];
    real lobe_centre_ps [0:7][1:4];

    // Pulses in flight
    real fired_at [0:SLOTS-1];
    real slot_start [0:SLOTS-1];
    real slot_end [0:SLOTS-1];
    int  slot_base [0:SLOTS-1];
    int  slot_length [0:SLOTS-1];
    real slot_check [0:SLOTS-1][1:4];
    bit  busy [0:SLOTS-1];
    int  flying = 0;
    int  lone = 0;
    real next_check = 1.0e30;

    // Output network
    real a11, a12, a21, a22, b1, b2;
    real p11 [0:POWERS-1];
    real p12 [0:POWERS-1];
    real p21 [0:POWERS-1];
    real p22 [0:POWERS-1];
    real q11, q12, q21, q22;
    real settle_ps;
    int  quiet_ps;
    bit  ready = 1'b0;

    logic sq;
    wire clk_sq = sq;
    wire fire_n;
    wire [2:0] trim;
    wire c1 = ~(sq | fire_n);

    tx_control control (
        .clk_sq (clk_sq),
        .rst_n  (rst_n),
        .tx_en  (tx_en),
        .trim_in(trim_in),
        .fire_n (fire_n),
        .trim   (trim)
    );

    // Squarer
    always @(clk_in) sq <= #(squarer_ps) ~clk_in;

    // Normal distribution
    // erf from Abramowitz and Stegun, Handbook of Mathematical Functions, 7.1.26
    // (absolute error below 1.5e-7).
    function automatic real erf(input real x);
        real z, t, poly;
        z = x < 0.0 ? -x : x;
        t = 1.0 / (1.0 + 0.3275911 * z);
        poly = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741
               + t * (-1.453152027 + t * 1.061405429))));
        erf = 1.0 - poly * $exp(-z * z);
        if (x < 0.0) erf = -erf;
    endfunction

    function automatic real phi(input real z);
        phi = 0.5 * (1.0 + erf(z / $sqrt(2.0)));
    endfunction

    // Parameter file
    // One key and its values per line, with # starting a comment. Times are in ps and lobe
    // currents in mA into drain. Every key appears exactly once, for every code and lobe:
    //   corner NAME, squarer_ps V, lead_ps CODE V, step_ps CODE K V, edge_ps V,
    //   lobe_ma K V, mid_ohm V, drain_ff V, block_ff V, out_ff V (the core's own pad-node capacitance)
    function automatic bit is_number(input string text);
        int i, digits;
        bit point, exponent;
        i = 0;
        digits = 0;
        point = 0;
        exponent = 0;
        if (text.len() == 0) return 0;
        if (text[0] == "+" || text[0] == "-") i = 1;
        for (; i < text.len(); i++) begin
            if (text[i] >= "0" && text[i] <= "9") begin
                digits++;
            end else if (text[i] == "." && !point && !exponent) begin
                point = 1;
            end else if ((text[i] == "e" || text[i] == "E") && digits > 0 && !exponent) begin
                exponent = 1;
                digits = 0;
                if (i + 1 < text.len() && (text[i+1] == "+" || text[i+1] == "-")) i++;
            end else begin
                return 0;
            end
        end
        return digits > 0;
    endfunction

    function automatic int index_of(input string text, input int low, input int high);
        int value;
        if (text.len() == 0 || text.len() > 2) return -1;
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9") return -1;
        value = text.atoi();
        return (value < low || value > high) ? -1 : value;
    endfunction

    task automatic read_params(input string path);
        int handle, line_number, code, lobe, words, wanted, hash;
        string line, key, word1, word2, word3, word4, value;
        bit seen_corner, seen_squarer, seen_edge, seen_mid, seen_drain, seen_block, seen_out;
        bit seen_lead [0:7];
        bit seen_step [0:7][1:4];
        bit seen_lobe [1:4];

        seen_corner = 0;
        seen_squarer = 0;
        seen_edge = 0;
        seen_mid = 0;
        seen_drain = 0;
        seen_block = 0;
        seen_out = 0;
        for (int c = 0; c < 8; c++) begin
            seen_lead[c] = 0;
            for (int k = 1; k <= 4; k++) seen_step[c][k] = 0;
        end
        for (int k = 1; k <= 4; k++) seen_lobe[k] = 0;

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "betuwa_model: cannot read parameter file %s", path);
        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            line_number++;

            // strip the comment
            hash = -1;
            for (int i = 0; i < line.len() && hash < 0; i++)
                if (line[i] == "#") hash = i;
            if (hash == 0) continue;
            if (hash > 0) line = line.substr(0, hash - 1);

            key = "";
            word1 = "";
            word2 = "";
            word3 = "";
            word4 = "";
            words = $sscanf(line, "%s %s %s %s %s", key, word1, word2, word3, word4);
            if (words <= 0 || key.len() == 0) continue;

            // Icarus mishandles case and ?: on strings, so plain if chains are used.
            if (key == "corner" || key == "squarer_ps" || key == "edge_ps" || key == "mid_ohm"
                    || key == "drain_ff" || key == "block_ff" || key == "out_ff")
                wanted = 2;
            else if (key == "lead_ps" || key == "lobe_ma")
                wanted = 3;
            else if (key == "step_ps")
                wanted = 4;
            else
                $fatal(1, "betuwa_model: %s line %0d: unknown key %s", path, line_number, key);
            if (words != wanted)
                $fatal(1, "betuwa_model: %s line %0d: %s takes %0d values, found %0d",
                       path, line_number, key, wanted - 1, words - 1);
            if (wanted == 2) value = word1;
            else if (wanted == 3) value = word2;
            else value = word3;
            if (!(key == "corner") && !is_number(value))
                $fatal(1, "betuwa_model: %s line %0d: %s is not a number", path, line_number, value);

            if (key == "corner") begin
                if (seen_corner) $fatal(1, "betuwa_model: %s line %0d: corner given twice", path, line_number);
                corner = word1;
                seen_corner = 1;
            end else if (key == "squarer_ps") begin
                if (seen_squarer) $fatal(1, "betuwa_model: %s line %0d: squarer_ps given twice", path, line_number);
                squarer_ps = value.atoreal();
                seen_squarer = 1;
            end else if (key == "edge_ps") begin
                if (seen_edge) $fatal(1, "betuwa_model: %s line %0d: edge_ps given twice", path, line_number);
                edge_ps = value.atoreal();
                seen_edge = 1;
            end else if (key == "mid_ohm") begin
                if (seen_mid) $fatal(1, "betuwa_model: %s line %0d: mid_ohm given twice", path, line_number);
                mid_ohm = value.atoreal();
                seen_mid = 1;
            end else if (key == "drain_ff") begin
                if (seen_drain) $fatal(1, "betuwa_model: %s line %0d: drain_ff given twice", path, line_number);
                drain_ff = value.atoreal();
                seen_drain = 1;
            end else if (key == "block_ff") begin
                if (seen_block) $fatal(1, "betuwa_model: %s line %0d: block_ff given twice", path, line_number);
                block_ff = value.atoreal();
                seen_block = 1;
            end else if (key == "out_ff") begin
                if (seen_out) $fatal(1, "betuwa_model: %s line %0d: out_ff given twice", path, line_number);
                out_ff = value.atoreal();
                seen_out = 1;
            end else if (key == "lead_ps") begin
                code = index_of(word1, 0, 7);
                if (code < 0) $fatal(1, "betuwa_model: %s line %0d: code %s is not 0 to 7", path, line_number, word1);
                if (seen_lead[code]) $fatal(1, "betuwa_model: %s line %0d: lead_ps %0d given twice", path, line_number, code);
                lead_ps[code] = value.atoreal();
                seen_lead[code] = 1;
            end else if (key == "lobe_ma") begin
                lobe = index_of(word1, 1, 4);
                if (lobe < 0) $fatal(1, "betuwa_model: %s line %0d: lobe %s is not 1 to 4", path, line_number, word1);
                if (seen_lobe[lobe]) $fatal(1, "betuwa_model: %s line %0d: lobe_ma %0d given twice", path, line_number, lobe);
                lobe_ma[lobe] = value.atoreal();
                seen_lobe[lobe] = 1;
            end else if (key == "step_ps") begin
                code = index_of(word1, 0, 7);
                lobe = index_of(word2, 1, 4);
                if (code < 0) $fatal(1, "betuwa_model: %s line %0d: code %s is not 0 to 7", path, line_number, word1);
                if (lobe < 0) $fatal(1, "betuwa_model: %s line %0d: step %s is not 1 to 4", path, line_number, word2);
                if (seen_step[code][lobe])
                    $fatal(1, "betuwa_model: %s line %0d: step_ps %0d %0d given twice", path, line_number, code, lobe);
                step_ps[code][lobe] = value.atoreal();
                seen_step[code][lobe] = 1;
            end
        end
        $fclose(handle);

        // check for missing keys
        if (!seen_corner) $fatal(1, "betuwa_model: %s has no corner", path);
        if (!seen_squarer) $fatal(1, "betuwa_model: %s has no squarer_ps", path);
        if (!seen_edge) $fatal(1, "betuwa_model: %s has no edge_ps", path);
        if (!seen_mid) $fatal(1, "betuwa_model: %s has no mid_ohm", path);
        if (!seen_drain) $fatal(1, "betuwa_model: %s has no drain_ff", path);
        if (!seen_block) $fatal(1, "betuwa_model: %s has no block_ff", path);
        if (!seen_out) $fatal(1, "betuwa_model: %s has no out_ff", path);
        for (int c = 0; c < 8; c++) begin
            if (!seen_lead[c]) $fatal(1, "betuwa_model: %s has no lead_ps for code %0d", path, c);
            for (int k = 1; k <= 4; k++)
                if (!seen_step[c][k]) $fatal(1, "betuwa_model: %s has no step_ps %0d for code %0d", path, k, c);
        end
        for (int k = 1; k <= 4; k++)
            if (!seen_lobe[k]) $fatal(1, "betuwa_model: %s has no lobe_ma %0d", path, k);

        // check the ranges
        if (squarer_ps < 0.0) $fatal(1, "betuwa_model: %s: squarer_ps is negative", path);
        if (edge_ps <= 0.0) $fatal(1, "betuwa_model: %s: edge_ps must be positive", path);
        if (mid_ohm <= 0.0 || drain_ff < 0.0 || block_ff <= 0.0 || out_ff < 0.0)
            $fatal(1, "betuwa_model: %s: mid_ohm and block_ff must be positive, drain_ff and out_ff not negative", path);
        for (int c = 0; c < 8; c++) begin
            if (lead_ps[c] < 0.0) $fatal(1, "betuwa_model: %s: lead_ps %0d is negative", path, c);
            for (int k = 1; k <= 4; k++)
                if (step_ps[c][k] <= 0.0) $fatal(1, "betuwa_model: %s: step_ps %0d %0d must be positive", path, c, k);
        end
        if (PAD_FF < 0.0 || LOAD_OHM <= 0.0) $fatal(1, "betuwa_model: PAD_FF must not be negative, LOAD_OHM must be positive");
    endtask


    // Output network as a trapezoidal filter
    // The states are the drain voltage about mid-rail and the pad voltage, one step is 1 ps.
    task automatic build_filter();
        real h, c_drain, c_block, c_pad, g_mid, g_load;
        real l11, l12, l21, l22, r11, r12, r21, r22, det, i11, i12, i21, i22;

        h = 1.0e-12;
        c_drain = drain_ff * 1.0e-15;
        c_block = block_ff * 1.0e-15;
        c_pad = (PAD_FF + out_ff) * 1.0e-15;
        g_mid = 1.0 / mid_ohm;
        g_load = 1.0 / LOAD_OHM;

        l11 = c_drain + c_block + 0.5 * h * g_mid;
        l12 = -c_block;
        l21 = -c_block;
        l22 = c_pad + c_block + 0.5 * h * g_load;
        r11 = c_drain + c_block - 0.5 * h * g_mid;
        r12 = -c_block;
        r21 = -c_block;
        r22 = c_pad + c_block - 0.5 * h * g_load;
        det = l11 * l22 - l12 * l21;
        i11 = l22 / det;
        i12 = -l12 / det;
        i21 = -l21 / det;
        i22 = l11 / det;

        a11 = i11 * r11 + i12 * r21;
        a12 = i11 * r12 + i12 * r22;
        a21 = i21 * r11 + i22 * r21;
        a22 = i21 * r12 + i22 * r22;
        b1 = 0.5 * h * i11;
        b2 = 0.5 * h * i21;

        // square the step for the quiet stretches
        p11[0] = a11;
        p12[0] = a12;
        p21[0] = a21;
        p22[0] = a22;
        for (int j = 1; j < POWERS; j++) begin
            p11[j] = p11[j-1] * p11[j-1] + p12[j-1] * p21[j-1];
            p12[j] = p11[j-1] * p12[j-1] + p12[j-1] * p22[j-1];
            p21[j] = p21[j-1] * p11[j-1] + p22[j-1] * p21[j-1];
            p22[j] = p21[j-1] * p12[j-1] + p22[j-1] * p22[j-1];
        end

        // draw the pad pole at 1 ps for five time constants after the current ends
        settle_ps = 5.0e12 * LOAD_OHM * (c_pad + c_drain * c_block / (c_drain + c_block));
        if (settle_ps < 10.0) settle_ps = 10.0;
    endtask

    // Lobe current of each code
    // Icarus spends about a microsecond on each statement, so the sum of the four smoothed
    // windows is tabulated at 1 ps when the file is read. A firing between two picoseconds
    // takes its current by linear interpolation, within 1e-4 of the lobe amplitude.
    task automatic build_waves();
        real taps [1:5];
        real time_ps, current, earliest;
        int quiet_limit, requested;

        earliest = 1.0e30;
        for (int c = 0; c < 8; c++) begin
            taps[1] = lead_ps[c];
            for (int k = 1; k <= 4; k++) begin
                taps[k+1] = taps[k] + step_ps[c][k];
                lobe_centre_ps[c][k] = taps[k] + 0.5 * step_ps[c][k];
            end
            wave_start_ps[c] = taps[1] - SPAN * edge_ps;
            wave_length[c] = $rtoi(taps[5] + SPAN * edge_ps - wave_start_ps[c]) + 2;
            if (wave_length[c] > WAVE_PS)
                $fatal(1, "betuwa_model: the pulse of code %0d lasts over %0d ps", c, WAVE_PS);
            if (wave_start_ps[c] < earliest) earliest = wave_start_ps[c];
            for (int n = 0; n < wave_length[c]; n++) begin
                time_ps = wave_start_ps[c] + n;
                current = 0.0;
                for (int k = 1; k <= 4; k++)
                    current += lobe_ma[k] * 1.0e-3
                               * (phi((time_ps - taps[k]) / edge_ps) - phi((time_ps - taps[k+1]) / edge_ps));
                wave[c * WAVE_PS + n] = current;
            end
        end

        // Keep the quiet step shorter than the earliest lobe current after c1 rises, so that
        // a firing during a quiet step draws no current before the filter looks again.
        quiet_limit = $rtoi(earliest) - 2;
        if (quiet_limit < 1) quiet_limit = 1;
        quiet_ps = QUIET_DEFAULT_PS;
        if ($value$plusargs("betuwa_quiet_ps=%d", requested)) quiet_ps = requested;
        if (quiet_ps > quiet_limit) quiet_ps = quiet_limit;
        if (quiet_ps < 1) quiet_ps = 1;
        power_of(quiet_ps, q11, q12, q21, q22);
    endtask

    task automatic power_of(input int steps, output real m11, output real m12, output real m21, output real m22);
        real n11, n12, n21, n22;
        m11 = 1.0;
        m12 = 0.0;
        m21 = 0.0;
        m22 = 1.0;
        for (int j = 0; j < POWERS; j++) begin
            if (!steps[j]) continue;
            n11 = p11[j] * m11 + p12[j] * m21;
            n12 = p11[j] * m12 + p12[j] * m22;
            n21 = p21[j] * m11 + p22[j] * m21;
            n22 = p21[j] * m12 + p22[j] * m22;
            m11 = n11;
            m12 = n12;
            m21 = n21;
            m22 = n22;
        end
    endtask

    // Enable gate
    // Every rise of c1 fires, so c1 is followed here rather than the clock.
    logic sq_seen = 1'bx;
    logic c1_seen = 1'bx;
    real c1_rise_ps = 0.0;
    real cut_limit_ps = 0.0;
    real earliest_start = 1.0e30;
    real earliest_end = 1.0e30;

    task automatic fire(input bit by_clock, input bit from_unknown);
        int code, slot;

        pulses++;
        last_fire_ps = $realtime;
        c1_rise_ps = $realtime;
        if (!by_clock) begin
            stray_firings++;
            $warning("betuwa_model: c1 rose at %0.3f ns with sq already low, so fire_n fired this pulse",
                     $realtime / 1000.0);
        end
        if (from_unknown || $isunknown(trim) || !ready) begin
            unknown_firings++;
            unknown = 1'b1;
            last_code = -1;
            cut_limit_ps = 0.0;
            $warning("betuwa_model: firing at %0.3f ns with c1 from %b, fire_n %b, trim %b; no pulse drawn",
                     $realtime / 1000.0, c1_seen, fire_n, trim);
            return;
        end
        code = trim;
        last_code = code;

        // take a free slot, or the oldest one
        slot = 0;
        for (int s = SLOTS - 1; s >= 0; s--)
            if (!busy[s]) slot = s;
        if (busy[slot]) begin
            for (int s = 1; s < SLOTS; s++)
                if (fired_at[s] < fired_at[slot]) slot = s;
            busy[slot] = 1'b0;
            flying--;
            $warning("betuwa_model: more than %0d pulses in flight at %0.3f ns", SLOTS, $realtime / 1000.0);
        end

        fired_at[slot] = $realtime;
        slot_start[slot] = $realtime + wave_start_ps[code];
        slot_base[slot] = code * WAVE_PS;
        slot_length[slot] = wave_length[code];
        slot_end[slot] = slot_start[slot] + wave_length[code] + settle_ps;
        for (int k = 1; k <= 4; k++) begin
            slot_check[slot][k] = $realtime + lobe_centre_ps[code][k];
            if (slot_check[slot][k] < next_check) next_check = slot_check[slot][k];
        end
        busy[slot] = 1'b1;
        flying++;
        lone = slot;
        if (slot_start[slot] < earliest_start) earliest_start = slot_start[slot];
        if (slot_end[slot] < earliest_end) earliest_end = slot_end[slot];

        cut_limit_ps = 0.0;
        for (int k = 1; k <= 4; k++)
            if (step_ps[code][k] > cut_limit_ps) cut_limit_ps = step_ps[code][k];
    endtask

    always @(sq or fire_n) begin : enable_gate
        logic c1_now;
        c1_now = ~(sq | fire_n);
        if (c1_now === 1'b1 && c1_seen !== 1'b1) begin
            fire(sq_seen !== 1'b0, c1_seen !== 1'b0);
        end else if (c1_now !== 1'b0 && c1_now !== 1'b1 && c1_seen === 1'b0) begin
            unknown_firings++;
            unknown = 1'b1;
            $warning("betuwa_model: c1 unknown at %0.3f ns (sq %b, fire_n %b), a pulse may fire",
                     $realtime / 1000.0, sq, fire_n);
        end else if (c1_now === 1'b0 && c1_seen === 1'b1 && $realtime - c1_rise_ps < cut_limit_ps) begin
            // The delay line draws a runt here. The model still draws whole lobes.
            cut_firings++;
            $warning("betuwa_model: c1 fell %0.1f ps after the firing at %0.3f ns, within one step, so the pulse is cut short",
                     $realtime - c1_rise_ps, c1_rise_ps / 1000.0);
        end
        sq_seen = sq;
        c1_seen = c1_now;
    end

    // Flag lobes in the second half period
    task automatic check_lobes(input real now);
        next_check = 1.0e30;
        for (int s = 0; s < SLOTS; s++) begin
            if (!busy[s]) continue;
            for (int k = 1; k <= 4; k++) begin
                if (slot_check[s][k] > now) begin
                    if (slot_check[s][k] < next_check) next_check = slot_check[s][k];
                    continue;
                end
                slot_check[s][k] = 1.0e30;
                if (clk_in === 1'b0) begin
                    late_lobes++;
                    $warning("betuwa_model: lobe %0d of the pulse fired at %0.3f ns lies in the second half period",
                             k, fired_at[s] / 1000.0);
                end
            end
        end
    endtask

    // Retire pulses whose current and pad pole have died out
    task automatic retire(input real now);
        earliest_start = 1.0e30;
        earliest_end = 1.0e30;
        for (int s = 0; s < SLOTS; s++) begin
            if (!busy[s]) continue;
            if (slot_end[s] <= now) begin
                busy[s] = 1'b0;
                flying--;
                continue;
            end
            lone = s;
            if (slot_start[s] < earliest_start) earliest_start = slot_start[s];
            if (slot_end[s] < earliest_end) earliest_end = slot_end[s];
        end
    endtask

    // Filter loop
    initial begin : filter
        string path;
        real now, drain_v, pad_v, current_now, current_next, next_v, position, fraction;
        real m11, m12, m21, m22;
        int gap, index;

        path = PARAMS;
        if ($value$plusargs("betuwa_params=%s", path)) ;
        read_params(path);
        build_filter();
        build_waves();
        for (int s = 0; s < SLOTS; s++) busy[s] = 1'b0;
        ready = 1'b1;
        $display("betuwa_model: corner %s from %s, quiet step %0d ps", corner, path, quiet_ps);

        now = 0.0;
        drain_v = 0.0;
        pad_v = 0.0;
        current_now = 0.0;
        out = 0.0;
        forever begin
            if (flying > 0 && earliest_start <= now + 1.0) begin
                // step 1 ps with the lobe current
                #1;
                now += 1.0;
                // A loop over the slots costs more than the rest of the step, so a lone
                // pulse is read directly.
                current_next = 0.0;
                if (flying == 1) begin
                    position = now - slot_start[lone];
                    if (position >= 0.0 && position < slot_length[lone] - 1) begin
                        index = $rtoi(position);
                        fraction = position - index;
                        index += slot_base[lone];
                        current_next = wave[index] + fraction * (wave[index+1] - wave[index]);
                    end
                end else begin
                    for (int s = 0; s < SLOTS; s++) begin
                        if (!busy[s]) continue;
                        position = now - slot_start[s];
                        if (position < 0.0 || position >= slot_length[s] - 1) continue;
                        index = $rtoi(position);
                        fraction = position - index;
                        index += slot_base[s];
                        current_next += wave[index] + fraction * (wave[index+1] - wave[index]);
                    end
                end
                next_v = a11 * drain_v + a12 * pad_v + b1 * (current_now + current_next);
                pad_v = a21 * drain_v + a22 * pad_v + b2 * (current_now + current_next);
                drain_v = next_v;
                current_now = current_next;
                if (now >= next_check) check_lobes(now);
                if (now >= earliest_end) retire(now);
            end else begin
                // step the quiet network exactly, up to the next pulse
                gap = quiet_ps;
                if (flying > 0 && earliest_start < now + gap + 1.0) gap = $rtoi(earliest_start - now) - 1;
                if (gap < 1) gap = 1;
                #(gap);
                now += gap;
                if (gap == quiet_ps) begin
                    next_v = q11 * drain_v + q12 * pad_v;
                    pad_v = q21 * drain_v + q22 * pad_v;
                end else begin
                    power_of(gap, m11, m12, m21, m22);
                    next_v = m11 * drain_v + m12 * pad_v;
                    pad_v = m21 * drain_v + m22 * pad_v;
                end
                drain_v = next_v;
                current_now = 0.0;
            end
            out = pad_v;
        end
    end

endmodule
