`timescale 1ns / 10ps

module cal_sar_tb;

    parameter int SETTLE = 48;
    parameter real PERIOD = 25.0;

    localparam real TARGET = 1.1;
    localparam real STEP = 1.5 / 31.0;
    localparam real DOUT_VALID = 5.0;
    // the run that must end in an int_rst pulse is the requirement's, not read from the design
    localparam int EQUAL_BITS = 16;
    localparam real LOOP_STEP = 0.5;
    // rails far above the loop's own swing (1.5 and 3 at half of full scale), so that a 10-clock stop
    // winds the loop up into a run longer than the detector's 16 bits
    localparam real FIRST_RAIL = 8.0;
    localparam real SECOND_RAIL = 32.0;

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

    int done_edge;
    initial done_edge = SETTLE + 5 * (dut.RESET_CYCLES + dut.CHARGE_CYCLES + 1);

    // clock, stopped low while clock_on is clear
    bit clock_on = 1'b1;
    always #(PERIOD / 2) if (clock_on || clk) clk = ~clk;

    // options
    string test_case;
    string mode;
    real   scale;
    real   threshold;
    real   delay_ns;
    int    failures = 0;
    int    unknowns = 0;
    int    ties = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t %s", $time, what);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // replica model, rc against the threshold for a code
    function automatic real rc_product(input real s, input int c);
        return s * (0.5 + 1.5 * c / 31.0);
    endfunction

    function automatic bit replica_crossed(input logic [4:0] c);
        return rc_product(scale, c) < threshold;
    endfunction

    // the search's own answer: the highest code at which the replica still crosses
    function automatic int search_code(input real s);
        int best = 0;
        for (int c = 0; c < 32; c++) begin
            if (rc_product(s, c) < threshold) best = c;
        end
        return best;
    endfunction

    // VTH carries half a nominal step, while the real step is s times nominal, so the decision
    // between two neighbouring codes sits |1 - s| half nominal steps away from their midpoint.
    // A code whose distance from the target exceeds the nearest one's by no more than
    // |1 - s| nominal steps is therefore a tie, and counts as nearest.
    function automatic bit nearest_code(input real s, input int c, input real band);
        real best = 1.0e9;
        for (int k = 0; k < 32; k++) begin
            if (magnitude(rc_product(s, k) - TARGET) < best) best = magnitude(rc_product(s, k) - TARGET);
        end
        return magnitude(rc_product(s, c) - TARGET) <= best + band + 1.0e-9;
    endfunction

    function automatic int expected_code();
        if (mode == "stuck0") return 0;
        if (mode == "stuck1") return 31;
        return search_code(scale);
    endfunction

    // kit clock gate, latch open while clk is low
    logic gate_latch = 1'b0;
    always_latch if (!clk) gate_latch = cal_en;
    wire gated_clk = clk & gate_latch;

    // calibration comparator, decides at the gated edge and shows the wrong answer until delay_ns;
    // a stuck one is held by the case
    bit holding = 1'b0;
    always @(posedge gated_clk) begin
        bit decision;
        holding = 1'b1;
        decision = replica_crossed(code);
        if (mode != "stuck0" && mode != "stuck1") begin
            if (delay_ns > 0.0) begin
                cal_cmp <= ~decision;
                cal_cmp <= #(delay_ns) decision;
            end else begin
                cal_cmp <= decision;
            end
        end
        @(negedge clk);
        #2 holding = 1'b0;
    end

    // early comparator, free-running through the charge until the decision edge
    int toggle_seed = 7;
    always #(2.3) begin
        if (mode == "early" && rep_chg && !holding) cal_cmp = $random(toggle_seed) & 1;
    end

    // sequence checks
    int  cycle = 0;
    int  first_trial_cycle = -1;
    int  charge_cycles = 0;
    int  reset_cycles = 0;
    int  gated_edges = 0;
    int  trials = 0;
    int  done_cycle = -1;
    logic [4:0] charge_code;

    always @(negedge rst_n) begin
        cycle = 0;
        first_trial_cycle = -1;
        charge_cycles = 0;
        reset_cycles = 0;
        gated_edges = 0;
        trials = 0;
        done_cycle = -1;
    end

    always @(posedge clk) begin
        if (rst_n) cycle++;
    end

    always @(posedge gated_clk) begin
        gated_edges++;
        if (!rep_chg) fail("gated edge outside a charge");
        if (charge_cycles != dut.CHARGE_CYCLES) fail($sformatf("gated edge after %0d charge cycles", charge_cycles));
    end

    always @(posedge clk) begin
        #1;
        if (rst_n) begin
            if (rep_rst && rep_chg) fail("reset and charge together");
            if (!cal_done && !int_rst) fail("int_rst low before cal_done");
            if (cal_fail && !int_rst) fail("int_rst low after cal_fail");
            if (cal_done && cal_fail) fail("cal_done with cal_fail");
            if ((cal_done || cal_fail) && done_cycle < 0) done_cycle = cycle;
            if ((cal_done || cal_fail) && (rep_chg || cal_en)) fail("replica driven after calibration");
            if (rep_chg) begin
                if (charge_cycles == 0) begin
                    trials++;
                    charge_code = code;
                    if (first_trial_cycle < 0) first_trial_cycle = cycle;
                    if (reset_cycles < dut.RESET_CYCLES) fail($sformatf("replica reset for %0d cycles", reset_cycles));
                end else if (code != charge_code) begin
                    fail("code moved during a charge");
                end
                charge_cycles++;
                reset_cycles = 0;
            end else begin
                if (charge_cycles != 0 && charge_cycles != dut.CHARGE_CYCLES) fail($sformatf("charge of %0d cycles", charge_cycles));
                charge_cycles = 0;
                if (rep_rst) reset_cycles++;
            end
        end
    end

    // unknown outputs, from the first assertion of reset on
    bit armed = 1'b0;

    task automatic check_known(input string where);
        if ((^{code, rep_rst, rep_chg, cal_en, int_rst, cal_done, cal_fail}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN %0t %s code=%b rep_rst=%b rep_chg=%b cal_en=%b int_rst=%b cal_done=%b cal_fail=%b",
                     $time, where, code, rep_rst, rep_chg, cal_en, int_rst, cal_done, cal_fail);
        end
    endtask

    initial begin
        @(negedge rst_n);
        armed = 1'b1;
        #0.01 check_known("at reset");
    end

    // read a hundredth of a ns late, once every register of the same edge has moved
    always @(code or rep_rst or rep_chg or cal_en or int_rst or cal_done or cal_fail) begin
        if (armed) #0.01 check_known("output change");
    end

    always @(posedge clk or negedge clk) begin
        if (armed) #0.01 check_known("clock edge");
    end

    // dout sources: a bit pattern, the behavioural loop, or a fixed level during calibration
    bit   stream[$];
    logic calibration_dout = 1'b0;
    logic last_driven = 1'b0;
    bit   use_loop = 1'b0;
    bit   loop_bit;

    // overload reference: int_rst after each edge from the bits counted so far
    bit model_int_rst = 1'b1;
    int model_run = 0;
    bit model_last = 1'b0;
    int model_high_left = 0;
    bit pulse_due = 1'b0;
    int pulses = 0;
    int longest_run = 0;
    int pulse_start = 0;
    int pulse_width = 0;
    int low_since = 0;
    int low_stretch = -1;
    bit last_int_rst = 1'b1;

    always @(negedge rst_n) begin
        model_run = 0;
        model_high_left = 0;
        pulse_due = 1'b0;
        last_int_rst = 1'b1;
    end

    always @(posedge clk) begin
        bit counted;
        logic next_bit;
        if (rst_n) begin
            #1;
            if (!cal_done) begin
                model_int_rst = 1'b1;
            end else if (pulse_due) begin
                model_int_rst = 1'b1;
                model_high_left = dut.RECOVER_CYCLES - 1;
                pulse_due = 1'b0;
            end else if (model_high_left > 0) begin
                model_high_left--;
            end else begin
                model_int_rst = 1'b0;
            end
            if (int_rst !== model_int_rst) fail($sformatf("int_rst %b after edge %0d, expected %b", int_rst, cycle, model_int_rst));

            // pulse record
            if (cal_done && int_rst && !last_int_rst) begin
                pulses++;
                pulse_start = cycle;
                low_stretch = cycle - low_since;
            end
            if (cal_done && !int_rst && last_int_rst) begin
                pulse_width = cycle - pulse_start;
                low_since = cycle;
            end
            last_int_rst = int_rst;

            // the bit decided at this edge, valid DOUT_VALID after it
            counted = cal_done && !model_int_rst;
            if (use_loop) next_bit = loop_bit;
            else if (!cal_done) next_bit = calibration_dout;
            else if (stream.size() > 0) next_bit = stream.pop_front();
            else next_bit = last_driven === 1'b1 ? 1'b0 : 1'b1;
            last_driven = next_bit;
            #(DOUT_VALID - 1.0) dout = next_bit;

            if (counted && rst_n) begin
                if (model_run == 0 || next_bit != model_last) model_run = 1;
                else model_run++;
                model_last = next_bit;
                if (model_run > longest_run) longest_run = model_run;
                if (model_run == EQUAL_BITS) begin
                    model_run = 0;
                    pulse_due = 1'b1;
                end
            end
        end
    end

    // behavioural second-order loop: integrators clipped at their rails, a one-bit quantizer,
    // int_rst holding both at zero, and the input integrating whether or not the clock runs
    real loop_input = 0.0;
    real first = 0.0;
    real second = 0.0;
    real level = 1.0;

    always @(posedge clk) begin
        if (use_loop) begin
            loop_bit = (1.5 * first + second) >= 0.0;
            level = loop_bit ? 1.0 : -1.0;
        end
    end

    always #(LOOP_STEP) begin
        if (use_loop) begin
            if (int_rst !== 1'b0) begin
                first = 0.0;
                second = 0.0;
            end else begin
                second = second + first * LOOP_STEP / PERIOD;
                first = first + (loop_input - level) * LOOP_STEP / PERIOD;
                if (first > FIRST_RAIL) first = FIRST_RAIL;
                if (first < -FIRST_RAIL) first = -FIRST_RAIL;
                if (second > SECOND_RAIL) second = SECOND_RAIL;
                if (second < -SECOND_RAIL) second = -SECOND_RAIL;
            end
        end
    end

    // mean of the loop's bits over a count of clocks, as a share of full scale
    task automatic loop_mean(input int count, output real mean);
        int ones = 0;
        for (int n = 0; n < count; n++) begin
            @(posedge clk);
            #(DOUT_VALID + 1.0);
            ones += dout;
        end
        mean = 2.0 * ones / count - 1.0;
    endtask

    // one calibration from reset, checked against the replica model
    task automatic calibrate(input real s);
        int want;
        scale = s;
        @(posedge clk);
        #3 rst_n = 1'b0;
        #1;
        if (!int_rst || cal_done || cal_fail || cal_en || rep_chg || !rep_rst) fail("reset left an output set");
        repeat (3) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
        repeat (done_edge + 2) @(posedge clk);
        #1;

        want = expected_code();
        if (done_cycle != done_edge) fail($sformatf("calibration ended at edge %0d, not %0d", done_cycle, done_edge));
        if (first_trial_cycle != SETTLE + dut.RESET_CYCLES) fail($sformatf("first charge at cycle %0d, wait of %0d", first_trial_cycle, SETTLE));
        if (trials != 5) fail($sformatf("%0d trials", trials));
        if (gated_edges != 5) fail($sformatf("%0d gated edges", gated_edges));
        if (code != 5'(want)) fail($sformatf("scale %f: code %0d, search gives %0d", s, code, want));
        if (mode != "stuck0" && mode != "stuck1") begin
            if (!nearest_code(s, code, magnitude(1.0 - s) * STEP))
                fail($sformatf("scale %f: code %0d does not bring rc nearest %f", s, code, TARGET));
            else if (!nearest_code(s, code, 0.0))
                ties++;
        end
        if (code >= dut.CODE_MIN && code <= dut.CODE_MAX) begin
            if (!cal_done || cal_fail || int_rst) fail($sformatf("code %0d inside the window without cal_done", code));
        end else begin
            if (cal_done || !cal_fail || !int_rst) fail($sformatf("code %0d outside the window without cal_fail", code));
        end
    endtask

    // overload cases after a calibration at the typical scale
    task automatic expect_pulses(input string what, input int count);
        if (pulses != count) fail($sformatf("%s: %0d int_rst pulses, expected %0d", what, pulses, count));
        if (count > 0 && pulse_width != dut.RECOVER_CYCLES)
            fail($sformatf("%s: int_rst pulse of %0d clocks, expected %0d", what, pulse_width, dut.RECOVER_CYCLES));
    endtask

    task automatic run_pattern(input string what, input int clocks, input int count);
        calibrate(0.95);
        pulses = 0;
        repeat (clocks) @(posedge clk);
        #2 expect_pulses(what, count);
    endtask

    task automatic push_run(input bit value, input int length);
        repeat (length) stream.push_back(value);
    endtask

    // module scope, because Icarus does not write back a seed held in an automatic task
    int run_seed = 11;

    task automatic overload_cases();
        int expected;

        // sixteen equal bits between alternating ones, either level
        for (int value = 0; value < 2; value++) begin
            stream.delete();
            for (int n = 0; n < 10; n++) push_run((n + value) % 2, 1);
            push_run(value, EQUAL_BITS);
            for (int n = 0; n < 40; n++) push_run(n % 2, 1);
            run_pattern($sformatf("%0d equal bits of %0d", EQUAL_BITS, value), 80, 1);
        end

        // one short of the run, broken each time by a single other bit
        stream.delete();
        for (int n = 0; n < 6; n++) begin
            push_run(n % 2, EQUAL_BITS - 1);
            push_run(~(n % 2), 1);
            push_run(n % 2, EQUAL_BITS - 1);
        end
        run_pattern($sformatf("runs of %0d", EQUAL_BITS - 1), 6 * (2 * EQUAL_BITS - 1) + 20, 0);

        // alternating bits never
        stream.delete();
        run_pattern("alternating bits", 600, 0);

        // dout held high through calibration and after: the count starts at cal_done and afresh
        // after each pulse, so int_rst is low for exactly the run between pulses
        stream.delete();
        calibration_dout = 1'b1;
        push_run(1'b1, 200);
        calibrate(0.95);
        pulses = 0;
        low_stretch = -1;
        repeat (200) @(posedge clk);
        #2;
        expected = 1 + (200 + 2 - EQUAL_BITS) / (EQUAL_BITS + dut.RECOVER_CYCLES);
        expect_pulses("dout high from reset", expected);
        if (low_stretch != EQUAL_BITS)
            fail($sformatf("int_rst low for %0d clocks between pulses, expected %0d", low_stretch, EQUAL_BITS));
        calibration_dout = 1'b0;

        // an unknown dout during calibration is not read
        stream.delete();
        calibration_dout = 1'bx;
        run_pattern("unknown dout during calibration", 100, 0);
        calibration_dout = 1'b0;

        // runs of random length, judged edge by edge against the reference
        stream.delete();
        for (int n = 0; n < 300; n++) push_run(n % 2, $dist_uniform(run_seed, 1, EQUAL_BITS + 6));
        expected = stream.size();
        calibrate(0.95);
        pulses = 0;
        repeat (expected) @(posedge clk);
        #2;
        if (pulses == 0) fail("random runs gave no pulse");
        $display("random runs: %0d pulses", pulses);

        // a failed calibration keeps int_rst high whatever dout does
        stream.delete();
        push_run(1'b1, 100);
        calibrate(2.5);
        repeat (100) @(posedge clk);
        #2;
        if (!cal_fail || !int_rst) fail("int_rst released after cal_fail");
    endtask

    // the loop converts a dc input, then the clock stops for 10 cycles while the input integrates
    task automatic stopped_clock(input real input_level, input int stop_phase, input bit must_pulse);
        real mean;
        use_loop = 1'b1;
        loop_input = input_level;
        calibrate(0.95);
        pulses = 0;
        repeat (32) @(posedge clk);
        loop_mean(512, mean);
        if (magnitude(mean - input_level) > 0.01) fail($sformatf("input %f: mean %f before the stop", input_level, mean));
        if (pulses != 0) fail($sformatf("input %f: int_rst pulsed in normal conversion", input_level));

        repeat (stop_phase) @(posedge clk);
        #1 clock_on = 1'b0;
        #(10 * PERIOD) clock_on = 1'b1;

        longest_run = 0;
        loop_mean(64, mean);
        if (must_pulse && pulses == 0) fail($sformatf("input %f: no int_rst pulse after the stop (run of %0d)", input_level, longest_run));
        $display("stopped clock at %f: run of %0d equal bits across the stop, %0d pulses", input_level, longest_run, pulses);
        pulses = 0;
        repeat (32) @(posedge clk);
        loop_mean(1024, mean);
        $display("stopped clock at %f: mean %f afterwards", input_level, mean);
        if (magnitude(mean - input_level) > 0.01) fail($sformatf("input %f: mean %f after the stop", input_level, mean));
        if (pulses != 0) fail($sformatf("input %f: int_rst pulsed again after recovery", input_level));
        use_loop = 1'b0;
    endtask

    // reset at awkward moments, released at awkward phases
    task automatic reset_cases();
        real offsets[5] = '{0.3, 3.0, 12.6, 17.0, 24.9};
        int  edges[14] = '{20, 49, 55, 58, 59, 100, 103, 104, 110, 119, 120, 122, 123, 130};
        calibration_dout = 1'bx;
        for (int n = 0; n < 5; n++) begin
            foreach (edges[e]) begin
                int at = edges[e];
                scale = 0.95;
                stream.delete();
                push_run(1'b1, 200);
                @(posedge clk);
                #3 rst_n = 1'b0;
                repeat (2) @(posedge clk);
                #(offsets[n]) rst_n = 1'b1;
                repeat (at) @(posedge clk);
                #(offsets[(n + 2) % 5]) rst_n = 1'b0;
                #1;
                if (!int_rst || cal_done || cal_fail || cal_en || rep_chg || !rep_rst || code != 5'b10000)
                    fail($sformatf("outputs not at their reset values %0d edges into a run", at));
            end
        end
        calibration_dout = 1'b0;
        stream.delete();
        calibrate(0.95);
    endtask

    // the bank's whole range and beyond it, in steps of 0.1 %
    task automatic sweep();
        int points = 0;
        for (real s = 0.45; s < 2.6; s = s * 1.001) begin
            calibrate(s);
            points++;
        end
        $display("sweep: %0d scales from 0.45 to 2.6, %0d of them ties", points, ties);
    endtask

    // a decision that settles late, up to a tenth of a ns before the falling edge reads it
    task automatic late_comparator();
        real delays[15];
        delays = '{0.1, 0.5, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, PERIOD / 2 - 0.1};
        foreach (delays[d]) begin
            delay_ns = delays[d];
            for (real s = 0.5; s < 2.4; s = s * 1.07) calibrate(s);
        end
    endtask

    task automatic early_comparator();
        mode = "early";
        delay_ns = 0.5;
        for (real s = 0.5; s < 2.4; s = s * 1.013) calibrate(s);
    endtask

    task automatic stuck_comparator();
        for (int m = 0; m < 2; m++) begin
            mode = m == 0 ? "stuck0" : "stuck1";
            cal_cmp = m;
            for (real s = 0.6; s < 2.2; s = s * 1.2) begin
                stream.delete();
                push_run(1'b1, 60);
                calibrate(s);
                repeat (60) @(posedge clk);
            end
        end
    endtask

    // watchdog, by clock count
    int watchdog_cycles = 1000000;
    always @(posedge clk) begin
        watchdog_cycles--;
        if (watchdog_cycles == 0) begin
            fail("watchdog: the case did not end");
            report();
        end
    end

    task automatic report();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    endtask

    initial begin
        if (!$value$plusargs("case=%s", test_case)) test_case = "single";
        if (!$value$plusargs("mode=%s", mode)) mode = "normal";
        if (!$value$plusargs("scale=%f", scale)) scale = 1.0;
        if (!$value$plusargs("threshold=%f", threshold)) threshold = TARGET + 0.5 * STEP;
        if (!$value$plusargs("delay=%f", delay_ns)) delay_ns = 0.0;
        if (mode == "stuck1") cal_cmp = 1'b1;

        #1 rst_n = 1'b0;

        if (test_case == "single") begin
            calibrate(scale);
            $display("first_trial_cycle = %0d", first_trial_cycle);
            $display("cal_code = %0d", code);
            $display("cal_done = %0d", cal_done);
            $display("cal_fail = %0d", cal_fail);
            $display("int_rst = %0d", int_rst);
            $display("expected_code = %0d", expected_code());
        end
        else if (test_case == "sweep") sweep();
        else if (test_case == "late") late_comparator();
        else if (test_case == "early") early_comparator();
        else if (test_case == "stuck") stuck_comparator();
        else if (test_case == "overload") overload_cases();
        else if (test_case == "stopped_clock") begin
            stopped_clock(0.3, 0, 1'b1);
            stopped_clock(-0.3, 1, 1'b1);
            stopped_clock(0.5, 2, 1'b1);
            // at zero input the stop winds the loop up by 15 bits, one short of a pulse, and the
            // loop must come back without one
            stopped_clock(0.0, 3, 1'b0);
        end
        else if (test_case == "reset") reset_cases();
        else fail($sformatf("unknown case %s", test_case));

        // reset again from the finished state
        rst_n = 1'b0;
        #1;
        if (!int_rst || cal_done || cal_fail || cal_en || rep_chg) fail("final reset left an output set");
        report();
    end

endmodule
