`timescale 1ns / 1fs

module rcref_model (
    input  logic       rst_n, en, test, load, force_alt,
    input  logic [9:0] code_in,
    input  logic [7:0] trim,
    output logic       clk_out, bit_out, bit_strobe,
    output logic [9:0] code_out
);

    localparam int TABLE_SIZE = 8192;
    localparam int HIGHEST = 15;
    localparam real PI = 3.14159265358979323846;

    // parameters from the block runs
    real gain;            // d(vod)/dt per volt of v(ap) - v(an), with chin equal to chout
    real offset;          // vod gained per drive period with the bridge inputs at vcm
    real skew;            // input chopper edge after the bridge drive edge, s
    real drive;           // dp and dn swing, V
    real dco_hz [0:1023];
    real bridge_f [0:TABLE_SIZE-1];
    real bridge_re [0:TABLE_SIZE-1];
    real bridge_im [0:TABLE_SIZE-1];
    int  bridge_count;
    real force_hz;
    real cycle_s = 0.0;

    // loop logic
    logic clk = 1'b0;
    logic ana_en, drv_d, chin_d, chout_d, smp, rst_int, dec;
    logic [3:0] coarse;
    logic [5:0] fine;

    rcref_ctrl ctrl (
        .clk, .rst_n, .en, .test, .load, .force_alt, .code_in, .trim, .dec,
        .ana_en, .drv_d, .chin_d, .chout_d, .smp, .rst_int, .coarse, .fine,
        .bit_out, .bit_strobe, .code_out
    );

    // parameter file
    function automatic string strip_comment(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line.substr(i, i) == "#") return line.substr(0, i - 1);
        return line;
    endfunction

    initial begin : read_parameters
        string path, line, name, extra;
        int fd, fields, code, lineno;
        real value, re, im;
        bit have_gain, have_offset, have_skew, have_drive;
        bit have_code [0:1023];

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "rcref_model: no +model_params=PATH");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "rcref_model: cannot open %s", path);
        have_gain = 0;
        have_offset = 0;
        have_skew = 0;
        have_drive = 0;
        foreach (have_code[i]) have_code[i] = 0;
        bridge_count = 0;
        lineno = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            line = strip_comment(line);
            name = "";
            if ($sscanf(line, "%s", name) < 1 || name == "") continue;
            if (name == "dco_hz") begin
                fields = $sscanf(line, "%s %d %f %s", name, code, value, extra);
                if (fields != 3 || code < 0 || code > 1023 || !(value > 0.0))
                    $fatal(1, "rcref_model: %s:%0d: garbled dco_hz line", path, lineno);
                dco_hz[code] = value;
                have_code[code] = 1;
            end else if (name == "bridge_h") begin
                fields = $sscanf(line, "%s %f %f %f %s", name, value, re, im, extra);
                if (fields != 4 || !(value > 0.0) || bridge_count == TABLE_SIZE
                        || (bridge_count > 0 && !(value > bridge_f[bridge_count - 1])))
                    $fatal(1, "rcref_model: %s:%0d: garbled bridge_h line", path, lineno);
                bridge_f[bridge_count] = value;
                bridge_re[bridge_count] = re;
                bridge_im[bridge_count] = im;
                bridge_count++;
            end else if (name == "gain" || name == "offset" || name == "skew" || name == "drive") begin
                fields = $sscanf(line, "%s %f %s", name, value, extra);
                if (fields != 2)
                    $fatal(1, "rcref_model: %s:%0d: garbled %s line", path, lineno, name);
                if (name == "gain") begin
                    gain = value;
                    have_gain = 1;
                end else if (name == "offset") begin
                    offset = value;
                    have_offset = 1;
                end else if (name == "skew") begin
                    skew = value;
                    have_skew = 1;
                end else begin
                    drive = value;
                    have_drive = 1;
                end
            end else begin
                $fatal(1, "rcref_model: %s:%0d: unknown parameter %s", path, lineno, name);
            end
        end
        $fclose(fd);

        if (!have_gain || gain == 0.0) $fatal(1, "rcref_model: %s: no gain", path);
        if (!have_offset) $fatal(1, "rcref_model: %s: no offset", path);
        if (!have_skew) $fatal(1, "rcref_model: %s: no skew", path);
        if (!have_drive || !(drive > 0.0)) $fatal(1, "rcref_model: %s: no drive", path);
        if (bridge_count < 16) $fatal(1, "rcref_model: %s: %0d bridge_h lines", path, bridge_count);
        foreach (have_code[i])
            if (!have_code[i]) $fatal(1, "rcref_model: %s: no dco_hz for code %0d", path, i);

        force_hz = 0.0;
        if ($value$plusargs("model_force_hz=%f", force_hz) && !(force_hz > 0.0))
            $fatal(1, "rcref_model: +model_force_hz must be positive");

        // DCO: one frequency a code, taken at every rising edge
        forever begin
            // polled, as the ring stops while ana_en is low
            if (ana_en !== 1'b1 || ^{coarse, fine} === 1'bx) begin
                #1;
            end else begin
                cycle_s = 1.0 / (force_hz > 0.0 ? force_hz : dco_hz[{coarse, fine}]);
                clk = 1'b1;
                #(0.5e9 * cycle_s) clk = 1'b0;
                #(0.5e9 * cycle_s);
            end
        end
    end

    assign clk_out = clk;

    // retiming flip-flops of rcref_driver; index counts DCO cycles from the
    // bridge drive's rising edge
    logic qdrv, qchin, qchout;
    int index;
    always_ff @(posedge clk) begin
        qdrv <= drv_d;
        qchin <= chin_d;
        qchout <= chout_d;
        index <= (drv_d && !qdrv) ? 0 : (index < 1000 ? index + 1 : index);
    end

    // bridge response by linear interpolation of the .ac
    task automatic response(input real f, output real re, output real im);
        int low, high, middle;
        real u;
        if (f < bridge_f[0] || f > bridge_f[bridge_count - 1])
            $fatal(1, "rcref_model: %g Hz lies outside the bridge table", f);
        low = 0;
        high = bridge_count - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (bridge_f[middle] <= f) low = middle;
            else high = middle;
        end
        u = (f - bridge_f[low]) / (bridge_f[high] - bridge_f[low]);
        re = bridge_re[low] + u * (bridge_re[high] - bridge_re[low]);
        im = bridge_im[low] + u * (bridge_im[high] - bridge_im[low]);
    endtask

    // Integral of v(ap) - v(an) over each DCO cycle of the drive period, for
    // chin equal to chout, shifted by the skew. The drive is a square wave of
    // +-drive, high for the first half period, and its response is summed
    // over the odd harmonics: vd(theta) = drive sum 4/(pi k) Im{H(k f) e^(jk theta)}.
    real cycle_charge [0:31];
    real charge_cycle_s;
    initial charge_cycle_s = -1.0;

    task automatic period_charges(input real cycle);
        real period, delta, re, im, a, b, sum;
        real hre [1:HIGHEST];
        real him [1:HIGHEST];
        period = 32.0 * cycle;
        delta = 2.0 * PI * skew / period;
        for (int k = 1; k <= HIGHEST; k += 2) begin
            response(k / period, re, im);
            hre[k] = re;
            him[k] = im;
        end
        for (int m = 0; m < 32; m++) begin
            a = 2.0 * PI * m / 32.0 + delta;
            b = 2.0 * PI * (m + 1) / 32.0 + delta;
            sum = 0.0;
            for (int k = 1; k <= HIGHEST; k += 2)
                sum += 4.0 / (PI * k * k) * (him[k] * ($sin(k * b) - $sin(k * a))
                                             - hre[k] * ($cos(k * b) - $cos(k * a)));
            cycle_charge[m] = gain * drive * period / (2.0 * PI) * sum;
        end
        charge_cycle_s = cycle;
    endtask

    // integrator: Gm into Cint, the offset spread over the period, held at
    // zero while rst_int is high
    real vod;
    real last_cycle_s;
    initial begin
        vod = 0.0;
        last_cycle_s = 0.0;
    end

    always @(posedge clk) begin
        if (last_cycle_s > 0.0) begin
            if (index < 32) begin
                if (last_cycle_s != charge_cycle_s) period_charges(last_cycle_s);
                vod += (qchin == qchout ? 1.0 : -1.0) * cycle_charge[index];
            end
            vod += offset / 32.0;
            if (rst_int) vod = 0.0;
        end
        last_cycle_s = cycle_s;
    end

    // latch: dec is 1 when on is above op
    initial dec = 1'b0;
    always @(posedge smp) dec <= (vod < 0.0);

endmodule
