// Oscillator real-number model

`timescale 1ns / 1ps

module cintone_model (
    input  logic       clk, en,
    input  real        vc,            // control voltage, V
    input  logic [4:0] code,          // C3 code from the FSM
    input  logic       sel, sample, latch, clear,   // FSM's comparator controls
    output logic       cmp,
    output real        amplitude,     // true peak of OUT about its mean, V
    output real        frequency,     // Hz
    output real        thd_pct        // THD at the present amplitude, %
);

    localparam int MAX_ROWS = 32;
    localparam int MAX_TOKENS = 8;
    localparam real PI = 3.14159265358979;

    // Envelope and detector step
    // 50 ns is short against the fastest envelope rate, about 0.3 us (code
    // 31, threshold at code 0, growth = 1.1e5), so the envelope moves little
    // between two looks at the segment of the amplitude law.
    localparam real STEP_NS = 50.0;
    localparam real DT = STEP_NS * 1e-9;

    // Loaded parameters
    real c1, c2;
    real vcr_vc [0:MAX_ROWS-1];
    real vcr_g1 [0:MAX_ROWS-1];
    real vcr_g2 [0:MAX_ROWS-1];
    int  vcr_rows = 0;
    real lag_t0, lag_per_code;
    real pull_onset, pull_per_code;
    real threshold_f [0:MAX_ROWS-1];
    real threshold_code [0:MAX_ROWS-1];
    int  threshold_rows = 0;
    real growth;
    real amp_ref, amp_above, amp_slope;
    real amp_scale_f [0:MAX_ROWS-1];
    real amp_scale_factor [0:MAX_ROWS-1];
    int  amp_scale_rows = 0;
    real start, floor;
    real detector_error, bleed;
    real vthl, vthh, offset_low, offset_high;
    real thd_a [0:MAX_ROWS-1];
    real thd_value [0:MAX_ROWS-1];
    int  thd_rows = 0;

    // State
    real envelope = 0.0;
    real reading = 0.0;
    real f_lin = 0.0;
    logic decision = 1'b0;
    bit loaded = 1'b0;

    // Straight line through two points
    function automatic real line(input real x, input real x0, input real y0,
                                 input real x1, input real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    function automatic real clamp(input real x, input real low, input real high);
        return (x < low) ? low : (x > high) ? high : x;
    endfunction

    // Control law, extended linearly past both ends
    function automatic int vcr_segment(input real x);
        int i = 0;
        while (i < vcr_rows - 2 && x > vcr_vc[i + 1])
            i++;
        return i;
    endfunction

    function automatic real g1_at(input real v);
        int i = vcr_segment(v);
        return line(v, vcr_vc[i], vcr_g1[i], vcr_vc[i + 1], vcr_g1[i + 1]);
    endfunction

    function automatic real g2_at(input real v);
        int i = vcr_segment(v);
        return line(v, vcr_vc[i], vcr_g2[i], vcr_vc[i + 1], vcr_g2[i + 1]);
    endfunction

    // Start-up threshold code, extended linearly past both ends
    function automatic real threshold_at(input real f);
        int i = 0;
        if (threshold_rows == 1)
            return threshold_code[0];
        while (i < threshold_rows - 2 && f > threshold_f[i + 1])
            i++;
        return line(f, threshold_f[i], threshold_code[i],
                    threshold_f[i + 1], threshold_code[i + 1]);
    endfunction

    // Amplitude scale, flat past both ends
    function automatic real scale_at(input real f);
        int i = 0;
        real x;
        if (amp_scale_rows == 1)
            return amp_scale_factor[0];
        x = clamp(f, amp_scale_f[0], amp_scale_f[amp_scale_rows - 1]);
        while (i < amp_scale_rows - 2 && x > amp_scale_f[i + 1])
            i++;
        return line(x, amp_scale_f[i], amp_scale_factor[i],
                    amp_scale_f[i + 1], amp_scale_factor[i + 1]);
    endfunction

    // THD, flat past both ends
    function automatic real thd_at(input real a);
        int i = 0;
        real x;
        if (thd_rows == 1)
            return thd_value[0];
        x = clamp(a, thd_a[0], thd_a[thd_rows - 1]);
        while (i < thd_rows - 2 && x > thd_a[i + 1])
            i++;
        return line(x, thd_a[i], thd_value[i], thd_a[i + 1], thd_value[i + 1]);
    endfunction

    // Small-signal frequency
    // The law extended below its first row can go negative, and then the
    // product is held at 0 (no oscillation) to keep the root real.
    function automatic real small_signal_frequency(input real v, input real c);
        real g_product, w0, tau, w;
        g_product = g1_at(v) * g2_at(v);
        if (g_product < 0.0)
            g_product = 0.0;
        w0 = $sqrt(g_product / (c1 * c2));
        tau = lag_t0 + lag_per_code * c;
        w = w0 / $sqrt(1.0 + 2.0 * tau * w0);
        return w / (2.0 * PI);
    endfunction

    // Distance above the start-up threshold, codes
    function automatic real distance(input real c, input real f);
        return c - threshold_at(f);
    endfunction

    // Settled amplitude, 0 at or below threshold
    // Take the lower of the two lines, because the amplitude tables bend
    // that way: a steep rise to amp_ref at amp_above codes, then the
    // expander's slope of about 10 mV a code.
    function automatic real settled_amplitude(input real c, input real f);
        real d, linear, proportional;
        d = distance(c, f);
        if (d <= 0.0)
            return 0.0;
        linear = amp_ref + amp_slope * (d - amp_above);
        proportional = amp_ref * d / amp_above;
        return scale_at(f) * ((linear < proportional) ? linear : proportional);
    endfunction

    // Segment of the settled law at an amplitude
    // The excess gain that holds an amplitude A is the inverse of the law,
    // c(A) = offset + A / slope on the segment that A lies on. The law is the
    // lower of two lines, so its inverse is the higher of theirs.
    task automatic law_segment(input real a, input real f, output real offset,
                               output real slope);
        real scale, proportional_slope, linear_slope, linear_offset;
        scale = scale_at(f);
        proportional_slope = scale * amp_ref / amp_above;
        linear_slope = scale * amp_slope;
        linear_offset = amp_above - amp_ref / amp_slope;
        if (a / proportional_slope >= linear_offset + a / linear_slope) begin
            offset = 0.0;
            slope = proportional_slope;
        end else begin
            offset = linear_offset;
            slope = linear_slope;
        end
    endtask

    // Closed form of dA/dt = s A - b A^2 over a time t
    function automatic real bernoulli(input real a, input real s, input real b, input real t);
        real rise, span;
        rise = $exp(s * t);
        span = (s * t > 1e-12 || s * t < -1e-12) ? (rise - 1.0) / s : t;
        return a * rise / (1.0 + b * a * span);
    endfunction

    // Parameter file

    // Blank, tab, line feed or carriage return
    // Icarus reads "\r" as a plain r, so the codes are given as numbers.
    function automatic bit is_space(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10
               || character == 8'd13;
    endfunction

    // Values a line of each name takes, 0 for an unknown name
    function automatic int value_count(input string name);
        if (name == "vcr")
            return 3;
        if (name == "lag" || name == "pull" || name == "threshold" || name == "amp_scale"
            || name == "thd")
            return 2;
        if (name == "c1" || name == "c2" || name == "growth"
            || name == "amp_ref" || name == "amp_above" || name == "amp_slope"
            || name == "start" || name == "floor" || name == "detector_error"
            || name == "bleed" || name == "vthl" || name == "vthh"
            || name == "offset_low" || name == "offset_high")
            return 1;
        return 0;
    endfunction

    function automatic bit is_table(input string name);
        return name == "vcr" || name == "threshold" || name == "amp_scale"
               || name == "thd";
    endfunction

    task automatic load();
        string path, text, name, word;
        string tokens [0:MAX_TOKENS-1];
        string given;
        string required [0:19];
        real values [0:MAX_TOKENS-2];
        real number;
        string rest;
        int fd, line_number, count, first;

        required = '{"c1", "c2", "vcr", "lag", "pull", "threshold", "growth",
                     "amp_ref", "amp_above", "amp_slope", "amp_scale", "start",
                     "floor", "detector_error", "bleed", "vthl", "vthh",
                     "offset_low", "offset_high", "thd"};

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "cintone_model: no parameter file, give +params=PATH");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cintone_model: cannot open the parameter file %s", path);

        vcr_rows = 0;
        threshold_rows = 0;
        amp_scale_rows = 0;
        thd_rows = 0;
        given = " ";
        line_number = 0;
        while ($fgets(text, fd) != 0) begin
            line_number++;

            // Split the line at blanks, up to a comment
            count = 0;
            first = -1;
            for (int i = 0; i <= text.len(); i++) begin
                if (i == text.len() || is_space(text[i]) || text[i] == "#") begin
                    if (first >= 0) begin
                        if (count == MAX_TOKENS)
                            $fatal(1, "cintone_model: %s line %0d: too many values",
                                   path, line_number);
                        tokens[count] = text.substr(first, i - 1);
                        count++;
                        first = -1;
                    end
                    if (i < text.len() && text[i] == "#")
                        break;
                end else if (first < 0) begin
                    first = i;
                end
            end
            if (count == 0)
                continue;

            // Check the name and its values
            name = tokens[0];
            if (value_count(name) == 0)
                $fatal(1, "cintone_model: %s line %0d: unknown name '%s'",
                       path, line_number, name);
            if (count - 1 != value_count(name))
                $fatal(1, "cintone_model: %s line %0d: '%s' takes %0d values, found %0d",
                       path, line_number, name, value_count(name), count - 1);
            for (int i = 1; i < count; i++) begin
                word = tokens[i];
                if ($sscanf(word, "%f%s", number, rest) != 1)
                    $fatal(1, "cintone_model: %s line %0d: '%s' is not a number",
                           path, line_number, word);
                values[i - 1] = number;
            end
            if (!is_table(name) && has_word(given, name))
                $fatal(1, "cintone_model: %s line %0d: '%s' given twice",
                       path, line_number, name);
            if (is_table(name) && table_rows(name) == MAX_ROWS)
                $fatal(1, "cintone_model: %s line %0d: more than %0d rows of '%s'",
                       path, line_number, MAX_ROWS, name);
            if (!has_word(given, name))
                given = {given, name, " "};

            // Store them
            if (name == "c1") begin
                c1 = values[0];
            end else if (name == "c2") begin
                c2 = values[0];
            end else if (name == "vcr") begin
                vcr_vc[vcr_rows] = values[0];
                vcr_g1[vcr_rows] = values[1];
                vcr_g2[vcr_rows] = values[2];
                vcr_rows++;
            end else if (name == "lag") begin
                lag_t0 = values[0];
                lag_per_code = values[1];
            end else if (name == "pull") begin
                pull_onset = values[0];
                pull_per_code = values[1];
            end else if (name == "threshold") begin
                threshold_f[threshold_rows] = values[0];
                threshold_code[threshold_rows] = values[1];
                threshold_rows++;
            end else if (name == "growth") begin
                growth = values[0];
            end else if (name == "amp_ref") begin
                amp_ref = values[0];
            end else if (name == "amp_above") begin
                amp_above = values[0];
            end else if (name == "amp_slope") begin
                amp_slope = values[0];
            end else if (name == "amp_scale") begin
                amp_scale_f[amp_scale_rows] = values[0];
                amp_scale_factor[amp_scale_rows] = values[1];
                amp_scale_rows++;
            end else if (name == "start") begin
                start = values[0];
            end else if (name == "floor") begin
                floor = values[0];
            end else if (name == "detector_error") begin
                detector_error = values[0];
            end else if (name == "bleed") begin
                bleed = values[0];
            end else if (name == "vthl") begin
                vthl = values[0];
            end else if (name == "vthh") begin
                vthh = values[0];
            end else if (name == "offset_low") begin
                offset_low = values[0];
            end else if (name == "offset_high") begin
                offset_high = values[0];
            end else begin
                thd_a[thd_rows] = values[0];
                thd_value[thd_rows] = values[1];
                thd_rows++;
            end
        end
        $fclose(fd);

        // Check that every name was given
        foreach (required[i])
            if (!has_word(given, required[i]))
                $fatal(1, "cintone_model: %s gives no '%s'", path, required[i]);
        if (vcr_rows < 2)
            $fatal(1, "cintone_model: %s: 'vcr' needs two rows or more", path);
        if (amp_above <= 0.0)
            $fatal(1, "cintone_model: %s: 'amp_above' must be positive", path);
        if (amp_ref <= 0.0 || amp_slope <= 0.0)
            $fatal(1, "cintone_model: %s: 'amp_ref' and 'amp_slope' must be positive", path);
        if (c1 <= 0.0 || c2 <= 0.0)
            $fatal(1, "cintone_model: %s: 'c1' and 'c2' must be positive", path);

        // Check that every table rises
        for (int i = 1; i < vcr_rows; i++)
            if (vcr_vc[i] <= vcr_vc[i - 1])
                $fatal(1, "cintone_model: %s: 'vcr' is not rising in VC at row %0d", path, i + 1);
        for (int i = 1; i < threshold_rows; i++)
            if (threshold_f[i] <= threshold_f[i - 1])
                $fatal(1, "cintone_model: %s: 'threshold' is not rising in F at row %0d", path, i + 1);
        for (int i = 1; i < amp_scale_rows; i++)
            if (amp_scale_f[i] <= amp_scale_f[i - 1])
                $fatal(1, "cintone_model: %s: 'amp_scale' is not rising in F at row %0d", path, i + 1);
        for (int i = 1; i < thd_rows; i++)
            if (thd_a[i] <= thd_a[i - 1])
                $fatal(1, "cintone_model: %s: 'thd' is not rising in A at row %0d", path, i + 1);

        loaded = 1'b1;
        $display("cintone_model: loaded %s", path);
    endtask

    // Whole-word search in a blank-separated list
    function automatic bit has_word(input string list, input string word);
        string padded;
        padded = {" ", word, " "};
        for (int i = 0; i + padded.len() <= list.len(); i++)
            if (list.substr(i, i + padded.len() - 1) == padded)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic int table_rows(input string name);
        if (name == "vcr")
            return vcr_rows;
        if (name == "threshold")
            return threshold_rows;
        if (name == "amp_scale")
            return amp_scale_rows;
        return thd_rows;
    endfunction

    initial load();

    // Start from a small envelope at the rise of EN
    always @(posedge en)
        envelope = start;

    // Integrate half a step out of phase
    // A clock with its edges on whole multiples of 50 ns then never meets an
    // update, so a comparator decision never races one.
    initial begin
        #(STEP_NS / 2.0);
        forever begin
            advance();
            #(STEP_NS);
        end
    end

    task automatic advance();
        real f, d, offset, slope, a_ss, pulled;

        f = small_signal_frequency(vc, code);
        d = distance(code, f);

        if (!en) begin
            envelope = 0.0;
            reading = 0.0;
        end else begin
            // dA/dt = growth * (d - c(A)) * A
            // d is the code's distance above the threshold at f_lin, and c(A)
            // the excess gain that the expander takes out at A, from the
            // settled law. The same law holds below threshold, so a code a
            // fraction below it loses a large amplitude quickly and only the
            // last few millivolts slowly. On one segment of the law this is
            // dA/dt = s A - b A^2, taken in closed form over DT, which stays
            // stable when a step down leaves A far above the new A_ss.
            if (scale_at(f) > 0.0) begin
                law_segment(envelope, f, offset, slope);
                envelope = bernoulli(envelope, growth * (d - offset), growth / slope, DT);
            end else begin
                envelope = floor;
            end
            if (envelope < floor)
                envelope = floor;

            // Detector reading, 0 while CLEAR ties VPK to the mean
            if (clear)
                reading = 0.0;
            else if (reading - bleed * DT > envelope + detector_error)
                reading = reading - bleed * DT;
            else
                reading = envelope + detector_error;
        end

        // f = f_lin + (pull_onset + pull_per_code * d) * A / A_ss
        // The frequency rises once the expander holds the amplitude, and more
        // with each code of excess gain that it takes out.
        pulled = 0.0;
        if (en && d > 0.0) begin
            a_ss = settled_amplitude(code, f);
            if (a_ss > 0.0)
                pulled = (pull_onset + pull_per_code * d) * envelope / a_ss;
        end

        f_lin = f;
        amplitude = envelope;
        frequency = f + pulled;
        thd_pct = thd_at(amplitude);
    endtask

    // Decide at the clock edge that ends SAMPLE
    always @(posedge clk)
        if (sample)
            decision <= reading > (sel ? vthh + offset_high : vthl + offset_low);

    // Show the decision only while LATCH is high
    initial cmp = 1'bx;
    always @(posedge latch) cmp <= #20 decision;
    always @(negedge latch) cmp <= #20 1'bx;

endmodule
