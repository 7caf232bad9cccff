// Testbench that converts a file of input samples with the real-number model.
`timescale 1ns / 1ps

module model_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    logic [6:0] d;
    logic       dvalid;

    adc_model converter (.vin, .clk, .rst_n, .d, .dvalid);

    always #12.5 clk = ~clk;      // CLK at 4 x 10 MS/s

    string parameters_path, input_path, codes_path;
    real   samples [$];
    int    converted = 0;
    int    codes_file;

    // INPUT SAMPLES
    // One differential input in volts a line, each held over one conversion from its TRACK.
    task automatic read_samples(input string path);
        int file, fields;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_tb: cannot open %s", path);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%f\n", value);
            if (fields == -1) break;
            if (fields != 1) $fatal(1, "model_tb: line %0d of %s is not a number", samples.size() + 1, path);
            samples.push_back(value);
        end
        $fclose(file);
        if (samples.size() == 0) $fatal(1, "model_tb: %s holds no sample", path);
    endtask

    initial begin
        if (!$value$plusargs("input=%s", input_path)) $fatal(1, "model_tb: +input=FILE missing");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_tb: +codes=FILE missing");
        if ($value$plusargs("params=%s", parameters_path)) converter.load_parameters(parameters_path);
        read_samples(input_path);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "model_tb: cannot write %s", codes_path);

        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
    end

    // The word of conversion n is registered on the falling edge after the TRACK rise that
    // starts conversion n + 1.
    always @(posedge converter.track) begin
        if (converted < samples.size()) vin = samples[converted];
        @(negedge clk) #1;
        if (dvalid) begin
            $fdisplay(codes_file, "%0d", d);
            if (converted == samples.size()) begin
                $fclose(codes_file);
                $finish;
            end
        end
        converted++;
    end

endmodule
