// Self-checking testbench of the ADC logic, alone and inside the real-number model.
`timescale 1ns / 1ps

module logic_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [6:0]  thc = '0;
    logic [30:0] thf = '0;
    logic        track, strc, amp, strf, dvalid;
    logic [7:0]  sel;
    logic [6:0]  d;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    adc_logic dut (.*);

    // The model's own copy of the logic converts known inputs on the same clock.
    logic       model_rst_n = 1'b0;
    real        model_vin = 0.0;
    logic [6:0] model_d;
    logic       model_dvalid;
    bit         model_done = 1'b0;

    adc_model converter (.vin(model_vin), .clk, .rst_n(model_rst_n), .d(model_d), .dvalid(model_dvalid));

    always #12.5 clk = ~clk;

    // EXPECTED CODE
    function automatic int expected_code(input logic [6:0] coarse, input logic [30:0] fine);
        int code;
        code = 16 * $countones(coarse) + $countones(fine) - 8;
        return code < 0 ? 0 : (code > 127 ? 127 : code);
    endfunction

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    task automatic count_unknown(input string when);
        logic [27:0] all_outputs;
        all_outputs = {track, strc, amp, strf, sel, d, dvalid, model_d, model_dvalid};
        for (int i = 0; i < 28; i++)
            if (all_outputs[i] !== 1'b0 && all_outputs[i] !== 1'b1) begin
                unknown_outputs++;
                $display("UNKNOWN output bit %0d %s", i, when);
            end
    endtask

    // IDEAL CONVERTER
    localparam real LSB = 1.2 / 128;

    function automatic int ideal_code(input real vin);
        int code;
        code = $rtoi($floor((vin + 0.6) / LSB));
        return code < 0 ? 0 : (code > 127 ? 127 : code);
    endfunction

    // Inputs applied from each TRACK rise; the word of input n is checked after the next fall 0.
    real inputs [$];

    task automatic model_convert(input bit after_reset);
        for (int n = 0; n <= inputs.size(); n++) begin
            @(posedge converter.track);
            if (n < inputs.size()) model_vin = inputs[n];
            @(negedge clk) #1;
            if (n == 0 && after_reset)
                check(!model_dvalid && model_d == 0, "model: DVALID low until the first conversion after reset");
            else if (n > 0)
                check(model_dvalid && model_d == 7'(ideal_code(inputs[n - 1])),
                      $sformatf("model: D = %0d for %.5f V, got %0d", ideal_code(inputs[n - 1]), inputs[n - 1], model_d));
        end
    endtask

    // One conversion, called 1 ns after its rise 0: thermometers appear as the comparators would give them.
    // The word of a conversion appears at the fall 0 after the next rise 0, and it is checked there.
    int last_code = -1;

    task automatic check_word();
        check(d == 7'(last_code) && dvalid, $sformatf("D = %0d after fall 0, got %0d", last_code, d));
    endtask

    task automatic convert(input logic [6:0] coarse, input logic [30:0] fine);
        check(track && !amp && !strc && sel == 0, "TRACK alone after rise 0");
        #12.5 if (last_code >= 0) check_word();
        #7.5;
        thc = coarse;
        #5 check(!track && strc && !amp, "STRC after rise 1");
        #12.5 check(amp && $onehot(sel) && sel == (8'd1 << $countones(coarse)), "one-hot SEL with AMP at fall 1");
        thc = ~coarse;                 // the coarse flash is back on its taps
        #50 check(amp && strf && sel == (8'd1 << $countones(coarse)), "STRF at fall 3 while AMP holds");
        thf = fine;
        #12.5 check(!amp && sel == 0 && track, "AMP and SEL low, TRACK high after rise 0");
        if (last_code >= 0) check_word();
        last_code = expected_code(coarse, fine);
        thf = ~fine;                   // D must come from THF as taken at rise 0
    endtask

    initial begin
        // RESET
        repeat (6) @(posedge clk);
        #1 count_unknown("in reset");
        check(!track && !amp && !strc && !strf && sel == 0 && d == 0 && !dvalid, "outputs low in reset");
        @(negedge clk);
        rst_n = 1'b1;

        // align to rise 0 of the first conversion
        wait (track === 1'b1);
        #1 count_unknown("after reset");

        // KNOWN THERMOMETERS
        convert(7'b0000000, 31'h0000_0000);                 // clips to 0
        convert(7'b0000000, 31'h0000_00ff);                 // j 0 F 8 -> 0
        convert(7'b0000000, 31'h0000_01ff);                 // j 0 F 9 -> 1
        convert(7'b0000111, 31'h0000_7fff);                 // j 3 F 15 -> 55
        convert(7'b0001111, 31'h0000_ffff);                 // j 4 F 16 -> 72
        convert(7'b1111111, 31'h7fff_ffff);                 // clips to 127
        convert(7'b1111111, 31'h007f_ffff);                 // j 7 F 23 -> 127
        convert(7'b1111111, 31'h003f_ffff);                 // j 7 F 22 -> 126

        // BUBBLED THERMOMETERS
        convert(7'b0001011, 31'h0000_ffff);                 // j 3 despite the bubble
        convert(7'b0101111, 31'h0000_f7ff);                 // j 5, F 15
        convert(7'b0000100, 31'h0000_3fdf);                 // j 1, F 13

        #12.5 check_word();

        // RESET DURING A CONVERSION
        #17.5 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 count_unknown("in a second reset");
        check(!track && !amp && sel == 0 && !dvalid, "second reset clears the outputs");

        wait (model_done);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // MODEL AROUND THE LOGIC
    // Every code centre, and 0.1 LSB either side of every transition, on the ideal model.
    initial begin
        for (int k = 0; k < 128; k++) inputs.push_back(-0.6 + (k + 0.5) * LSB);
        for (int k = 1; k < 128; k++) begin
            inputs.push_back(-0.6 + (k - 0.1) * LSB);
            inputs.push_back(-0.6 + (k + 0.1) * LSB);
        end
        inputs.push_back(-0.75);                            // beyond both ends
        inputs.push_back(0.75);

        repeat (3) @(posedge clk);
        @(negedge clk) model_rst_n = 1'b1;
        model_convert(1'b1);

        // reset in mid-AMP, then the same inputs in the other order
        @(posedge converter.amp);
        #20 model_rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 count_unknown("in the model's reset");
        check(!model_dvalid && model_d == 0, "model: reset clears D and DVALID");
        @(negedge clk) model_rst_n = 1'b1;
        for (int n = 0; n < inputs.size() / 2; n++) begin
            real swap;
            swap = inputs[n];
            inputs[n] = inputs[inputs.size() - 1 - n];
            inputs[inputs.size() - 1 - n] = swap;
        end
        model_convert(1'b1);
        model_done = 1'b1;
    end

    initial begin
        #200000;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
