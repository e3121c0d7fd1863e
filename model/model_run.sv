//------------------------------------------------------------------------------
// model_run.sv  conversions of the model over a list of cases
//------------------------------------------------------------------------------
// +cases=FILE holds one case a line: temperature (C), supply (V), trim code,
// counted cycles. +out=FILE receives one line a case, or the run stops.

`timescale 1ns / 1ps

module model_run;

    localparam real PERIOD = 400.0;    // 2.5 MHz

    logic       clk = 1'b1;
    logic       rst = 1'b1;
    logic       swap = 1'b0;
    logic [4:0] trim = 5'd16;
    real        temperature = 27.0;
    real        vdd = 1.2;
    logic       bs, bs_b;
    real        v1, v2, step_vbe, step_dvbe;

    giatherm_model dut (
        .clk(clk), .rst(rst), .swap(swap), .trim(trim),
        .temperature(temperature), .vdd(vdd),
        .bs(bs), .bs_b(bs_b), .v1(v1), .v2(v2),
        .step_vbe(step_vbe), .step_dvbe(step_dvbe)
    );

    //--- one conversion ----------------------------------------------------------
    // Like the transistor benches: rst is held for two cycles and released
    // 10 ns before a falling clk edge, counting starts with that p2, and swap
    // rises on the rising edge before the second half. Each bit is bs as its
    // p2 begins.
    int  ones, ones_low, ones_high;
    real v1_half, v1_end, mu_low, mu_high, span;
    string bits;
    bit  swap_off;    // +swap_off keeps swap low, for comparison only

    task automatic convert(input int cycles);
        real a, c;
        ones = 0; ones_low = 0; ones_high = 0;
        bits = "";
        rst = 1'b1; swap = 1'b0;
        repeat (2) begin
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2) clk = 1'b1;
        end
        #(PERIOD / 2 - 10.0) rst = 1'b0;
        #10.0;
        for (int k = 0; k < cycles; k++) begin
            if (k == cycles / 2) begin
                v1_half = v1;
                a = step_vbe; c = step_dvbe;
                mu_low = c / (c - a);
                span = c - a;
                clk = 1'b1; swap = !swap_off;
                #(PERIOD / 2);
            end else if (k > 0) begin
                clk = 1'b1;
                #(PERIOD / 2);
            end
            clk = 1'b0;
            #0.001;
            if (bs) begin
                ones++;
                if (k < cycles / 2) ones_low++; else ones_high++;
            end
            bits = {bits, bs ? "1" : "0"};
            #(PERIOD / 2 - 0.001);
        end
        v1_end = v1;
        a = step_vbe; c = step_dvbe;
        mu_high = c / (c - a);
        clk = 1'b1;
    endtask

    //--- cases -------------------------------------------------------------------
    initial begin
        string cases_path, out_path, line;
        int    in, out, count, code, cycles, index;
        real   celsius, supply, residue;
        bit    keep_bits;

        if (!$value$plusargs("cases=%s", cases_path)) $fatal(1, "model_run: no +cases=FILE");
        if (!$value$plusargs("out=%s", out_path))     $fatal(1, "model_run: no +out=FILE");
        keep_bits = $test$plusargs("bits");
        swap_off = $test$plusargs("swap_off");
        in = $fopen(cases_path, "r");
        if (in == 0) $fatal(1, "model_run: cannot open %s", cases_path);
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "model_run: cannot write %s", out_path);
        $fwrite(out, "# case temperature vdd code cycles ones ones_low ones_high residue v1_half v1_end mu_low mu_high\n");

        index = 0;
        while ($fgets(line, in)) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            count = $sscanf(line, "%g %g %d %d", celsius, supply, code, cycles);
            if (count != 4) $fatal(1, "model_run: unreadable case line: %s", line);
            if (code < 0 || code > 31) $fatal(1, "model_run: trim code %0d out of 0..31", code);
            if (cycles < 4 || cycles % 2 != 0) $fatal(1, "model_run: cycles must be even, got %0d", cycles);
            temperature = celsius;
            vdd = supply;
            trim = code[4:0];
            convert(cycles);

            // Residue in counts: each half's ones differ from its balance by
            // its v1 change over the step span, and the swap negates the
            // second half's.
            if (swap_off) residue = -v1_end / span;
            else          residue = (v1_end - 2.0 * v1_half) / span;
            $fwrite(out, "case %0d %.3f %.4f %0d %0d %0d %0d %0d %.6f %.9e %.9e %.9f %.9f\n",
                    index, celsius, supply, code, cycles, ones, ones_low, ones_high,
                    residue, v1_half, v1_end, mu_low, mu_high);
            if (keep_bits) $fwrite(out, "bits %0d %s\n", index, bits);
            index++;
        end
        $fclose(in);
        $fwrite(out, "end %0d\n", index);
        $fclose(out);
        $finish;
    end

endmodule
