`timescale 1ns / 10ps

module cal_sar_tb;

    parameter int SETTLE = 48;
    parameter real PERIOD = 25.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_cmp = 1'b0;
    logic       dout = 1'b0;
    logic [4:0] code;
    logic       rep_rst, rep_chg, cal_en, int_rst, cal_done, cal_fail;

    cal_sar #(.SETTLE_CYCLES(SETTLE)) dut (
        .clk(clk), .rst_n(rst_n), .cal_cmp(cal_cmp), .dout(dout),
        .code(code), .rep_rst(rep_rst), .rep_chg(rep_chg), .cal_en(cal_en),
        .int_rst(int_rst), .cal_done(cal_done), .cal_fail(cal_fail)
    );

    always #(PERIOD / 2) clk = ~clk;

    // options
    string mode;
    real   scale;
    real   threshold;
    real   delay_ns;
    int    failures = 0;
    int    unknowns = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t %s", $time, what);
    endtask

    // replica model, rc against the threshold for a code
    function automatic bit replica_crossed(input logic [4:0] c);
        return scale * (0.5 + 1.5 * c / 31.0) < threshold;
    endfunction

    function automatic int expected_code();
        int best = 0;
        for (int c = 0; c < 32; c++) begin
            if (replica_crossed(5'(c))) best = c;
        end
        if (mode == "stuck0") return 0;
        if (mode == "stuck1") return 31;
        return best;
    endfunction

    // kit clock gate, latch open while clk is low
    logic gate_latch = 1'b0;
    always_latch if (!clk) gate_latch = cal_en;
    wire gated_clk = clk & gate_latch;

    // comparator, decides at the gated edge and shows the wrong answer until delay_ns
    always @(posedge gated_clk) begin
        bit decision;
        if (mode == "stuck0") decision = 1'b0;
        else if (mode == "stuck1") decision = 1'b1;
        else decision = replica_crossed(code);
        if (delay_ns > 0.0) begin
            cal_cmp <= ~decision;
            cal_cmp <= #(delay_ns) decision;
        end else begin
            cal_cmp <= decision;
        end
    end

    // sequence checks
    int  cycle = 0;
    int  first_trial_cycle = -1;
    int  charge_cycles = 0;
    int  reset_cycles = 0;
    int  gated_edges = 0;
    int  trials = 0;
    int  trials_in_charge = 0;
    logic [4:0] charge_code;

    always @(posedge clk) begin
        if (rst_n) cycle++;
    end

    always @(posedge gated_clk) begin
        gated_edges++;
        if (!rep_chg) fail("gated edge outside a charge");
        if (charge_cycles != 8) fail($sformatf("gated edge after %0d charge cycles", charge_cycles));
    end

    always @(posedge clk) begin
        #1;
        if (rep_rst && rep_chg) fail("reset and charge together");
        if (rst_n && !cal_done && !int_rst) fail("int_rst low before cal_done");
        if (cal_done && cal_fail) fail("cal_done with cal_fail");
        if (rep_chg) begin
            if (charge_cycles == 0) begin
                trials++;
                charge_code = code;
                if (first_trial_cycle < 0) first_trial_cycle = cycle;
                if (reset_cycles < 2) fail($sformatf("replica reset for %0d cycles", reset_cycles));
            end else if (code != charge_code) begin
                fail("code moved during a charge");
            end
            charge_cycles++;
            reset_cycles = 0;
        end else begin
            if (charge_cycles != 0 && charge_cycles != 8) fail($sformatf("charge of %0d cycles", charge_cycles));
            charge_cycles = 0;
            if (rep_rst) reset_cycles++;
        end
    end

    // unknown outputs
    task automatic check_known(input string where);
        if ((^{code, rep_rst, rep_chg, cal_en, int_rst, cal_done, cal_fail}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN %0t %s code=%b rep_rst=%b rep_chg=%b cal_en=%b int_rst=%b cal_done=%b cal_fail=%b",
                     $time, where, code, rep_rst, rep_chg, cal_en, int_rst, cal_done, cal_fail);
        end
    endtask

    initial begin
        int want;
        if (!$value$plusargs("mode=%s", mode)) mode = "normal";
        if (!$value$plusargs("scale=%f", scale)) scale = 1.0;
        if (!$value$plusargs("threshold=%f", threshold)) threshold = 1.1 * (1.0 + 0.5 * 1.5 / 31.0 / 1.1);
        if (!$value$plusargs("delay=%f", delay_ns)) delay_ns = 0.0;
        if (mode == "stuck1") cal_cmp = 1'b1;

        // reset
        #1 rst_n = 1'b0;
        #2;
        check_known("in reset");
        if (!int_rst) fail("int_rst low in reset");
        if (cal_done || cal_fail) fail("flags set in reset");
        repeat (3) @(posedge clk);
        #1 check_known("in reset after clocks");
        @(negedge clk);
        #2 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1 check_known("after reset");

        // run to the end
        repeat (SETTLE + 5 * 11 + 10) @(posedge clk);
        #1 check_known("after calibration");

        want = expected_code();
        if (first_trial_cycle != SETTLE + 2) fail($sformatf("first charge at cycle %0d, wait of %0d", first_trial_cycle, SETTLE));
        if (trials != 5) fail($sformatf("%0d trials", trials));
        if (gated_edges != 5) fail($sformatf("%0d gated edges", gated_edges));
        if (code != 5'(want)) fail($sformatf("code %0d, expected %0d", code, want));
        if (want >= 1 && want <= 30) begin
            if (!cal_done || cal_fail || int_rst) fail("in-range code without cal_done");
        end else begin
            if (cal_done || !cal_fail || !int_rst) fail("out-of-range code without cal_fail");
        end

        $display("first_trial_cycle = %0d", first_trial_cycle);
        $display("cal_code = %0d", code);
        $display("cal_done = %0d", cal_done);
        $display("cal_fail = %0d", cal_fail);
        $display("int_rst = %0d", int_rst);

        // reset again from the finished state
        rst_n = 1'b0;
        #1 check_known("second reset");
        if (!int_rst || cal_done || cal_fail || cal_en || rep_chg) fail("second reset left an output set");

        $display("expected_code = %0d", want);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
