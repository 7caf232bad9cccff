// Testbench of the self-test: a code file through adc_digital, then every result register.
`timescale 1ns / 1ps

module bist_tb;

    localparam int WARMUP = 4;
    localparam int READ_WAIT = 48;        // CLK cycles from an address to its data
    localparam int EVALUATION_LIMIT = 4000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [6:0]  thc = '0;
    logic [30:0] thf = '0;
    logic        track, strc, amp, strf, dvalid;
    logic [7:0]  sel;
    logic [6:0]  d;
    logic        bist_enable = 1'b0;
    logic        capture = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] data;
    logic        done;

    int unknown_outputs = 0;
    int bench_errors = 0;
    int gating_errors = 0;
    int codes_read = 0;

    adc_digital dut (.*);

    always #12.5 clk = ~clk;

    // THERMOMETERS
    // D = 16 j + F - 8, so a code is made from j = (code + 8) / 16 coarse ones, at most 7.
    task automatic present(input int code);
        int coarse, fine;
        coarse = (code + 8) / 16;
        if (coarse > 7) coarse = 7;
        fine = code + 8 - 16 * coarse;
        thc = 7'((1 << coarse) - 1);
        thf = 31'((64'd1 << fine) - 1);
    endtask

    // the bench presents a code 1 ns after rise 0, when TRACK has risen
    task automatic next_conversion();
        int edges = 0;
        do begin
            @(posedge clk);
            #1 edges++;
        end while (!track && edges < 8);
        if (!track) begin
            $display("bench_error: TRACK did not rise within 8 CLK cycles");
            $finish;
        end
    endtask

    task automatic count_unknown(input string when);
        logic [41:0] outputs;
        outputs = {track, strc, amp, strf, sel, d, dvalid, data, done};
        for (int i = 0; i < 42; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_outputs++;
                $display("UNKNOWN output bit %0d %s", i, when);
            end
    endtask

    function automatic real lsb(input logic [15:0] raw);
        return $itor($signed(raw)) / 256.0;
    endfunction

    task automatic read_register(input int number, output logic [15:0] value);
        address = 4'(number);
        repeat (READ_WAIT) @(posedge clk);
        #1 count_unknown($sformatf("reading register %0d", number));
        value = data;
    endtask

    // RAMP
    // Conversion n is sampled at rise 2 of conversion n + 1. Capture rises a cycle after the
    // sample of the last warm-up conversion, and the synchroniser's two cycles keep it high
    // until the last code has been sampled.
    int ramp[$];

    task automatic run_ramp();
        for (int n = 0; n < WARMUP; n++) begin
            next_conversion();
            present(64);
        end
        foreach (ramp[n]) begin
            next_conversion();
            present(ramp[n]);
            @(posedge clk);
            #1 if (n == 0) capture = 1'b1;
        end
        next_conversion();
        present(64);
        @(posedge clk);
        #1 capture = 1'b0;
    endtask

    task automatic wait_done();
        for (int cycle = 0; cycle < EVALUATION_LIMIT && !done; cycle++) @(posedge clk);
        if (!done) begin
            $display("bench_error: done not raised within %0d cycles", EVALUATION_LIMIT);
            bench_errors++;
        end
    endtask

    initial begin
        string       path;
        int          file, status, code;
        int          codes[$];
        logic [15:0] register_value [0:12];

        // CODE FILE
        if (!$value$plusargs("codes=%s", path)) begin
            $display("bench_error: no +codes=FILE");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("bench_error: cannot open %s", path);
            $finish;
        end
        forever begin
            status = $fscanf(file, "%d\n", code);
            if (status != 1) break;
            if (code < 0 || code > 127) begin
                $display("bench_error: code %0d outside 0..127", code);
                bench_errors++;
            end
            codes.push_back(code);
        end
        if (!$feof(file)) begin
            $display("bench_error: unreadable line after %0d codes", codes.size());
            bench_errors++;
        end
        $fclose(file);
        codes_read = codes.size();

        // RESET WITH THE TEST DISABLED
        repeat (6) @(posedge clk);
        #1 count_unknown("in reset");
        if (done || data != 0) begin
            $display("gating_error: the self-test was not reset with its clock gated");
            gating_errors++;
        end
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 count_unknown("after reset");

        // A capture while the test is disabled must leave no trace.
        repeat (300) ramp.push_back(100);
        run_ramp();
        repeat (EVALUATION_LIMIT) begin
            @(posedge clk);
            if (done || data != 0) break;
        end
        if (done || data != 0) begin
            $display("gating_error: the self-test ran while disabled");
            gating_errors++;
        end
        bist_enable = 1'b1;
        repeat (4) @(posedge clk);             // synchroniser and gate
        read_register(11, register_value[11]);
        if (register_value[11] != 0) begin
            $display("gating_error: %0d hits counted while disabled", register_value[11]);
            gating_errors++;
        end
        ramp.delete();

        // A complete run and an aborted one come first, so the real run shows that every
        // capture starts from an empty histogram.
        repeat (300) ramp.push_back(100);
        run_ramp();
        wait_done();
        ramp.delete();
        repeat (200) ramp.push_back(30);
        run_ramp();
        repeat (150) @(posedge clk);
        ramp = codes;
        run_ramp();
        wait_done();

        // READOUT
        for (int number = 0; number <= 12; number++) read_register(number, register_value[number]);

        // RESET WITH THE TEST DISABLED AGAIN
        // The results stay readable once the clock stops, and a reset still clears them.
        bist_enable = 1'b0;
        repeat (5) @(posedge clk);
        address = 4'(11);
        repeat (READ_WAIT) @(posedge clk);
        #1 if (data != register_value[12] || !done) begin
            $display("gating_error: the results changed when the clock stopped");
            gating_errors++;
        end
        rst_n = 1'b0;
        repeat (6) @(posedge clk);
        #1 count_unknown("in the reset after the test");
        if (done || data != 0) begin
            $display("gating_error: a reset with the clock gated did not clear the results");
            gating_errors++;
        end

        $display("codes_read = %0d", codes_read);
        $display("done = %0d", register_value[0][0]);
        $display("saturated = %0d", register_value[0][3]);
        $display("end_empty = %0d", register_value[0][4]);
        $display("no_hits = %0d", register_value[0][5]);
        $display("overflow = %0d", register_value[0][6]);
        $display("dnl_max_lsb = %.8f", lsb(register_value[1]));
        $display("dnl_max_code = %0d", register_value[2]);
        $display("dnl_min_lsb = %.8f", lsb(register_value[3]));
        $display("dnl_min_code = %0d", register_value[4]);
        $display("inl_max_lsb = %.8f", lsb(register_value[5]));
        $display("inl_max_transition = %0d", register_value[6]);
        $display("inl_min_lsb = %.8f", lsb(register_value[7]));
        $display("inl_min_transition = %0d", register_value[8]);
        $display("offset_lsb = %.8f", lsb(register_value[9]));
        $display("missing_codes = %0d", register_value[10]);
        $display("total_hits = %0d", register_value[11]);
        $display("inner_hits = %0d", register_value[12]);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("bench_errors = %0d", bench_errors);
        $display("gating_errors = %0d", gating_errors);
        $finish;
    end

endmodule
