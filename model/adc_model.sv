// Real-number model of the subranging ADC around the converter's own logic.
`timescale 1ns / 1ps

module adc_model (
    input  real         vin,      // VINP - VINN, V
    input  logic        clk,
    input  logic        rst_n,
    output logic [6:0]  d,
    output logic        dvalid
);

    // PARAMETERS
    // Ideal values until load_parameters reads a file written from the block simulations.
    real tap [0:32];              // subtractor ladder, V
    real flash_tap [0:32];        // flash ladder, V
    real gain [0:7];              // residue gain of subtractor j with the RA
    real offset [0:7];            // residue offset at the RA output, V
    real settling [0:7];          // fraction of the residue still missing at STRF
    real coarse_offset [1:7];     // input-referred, V
    real fine_offset [1:31];      // referred to the RA output, V
    real sampled_noise;           // kT/C, rms at the input, V
    real ra_noise;                // rms at the RA output, V
    real comparator_noise;        // rms at a comparator input, V
    integer seed;

    function automatic real tap_pair(input int k);
        return tap[k] - tap[32 - k];
    endfunction

    function automatic real flash_pair(input int k);
        return flash_tap[k] - flash_tap[32 - k];
    endfunction

    function automatic real gaussian(input real sigma);
        return sigma * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
    endfunction

    initial begin
        for (int k = 0; k <= 32; k++) begin
            tap[k] = 0.6 + k * 0.01875;
            flash_tap[k] = tap[k];
        end
        for (int j = 0; j < 8; j++) begin
            gain[j] = 4.0;
            offset[j] = 0.0;
            settling[j] = 0.0;
        end
        for (int i = 1; i <= 7; i++) coarse_offset[i] = 0.0;
        for (int m = 1; m <= 31; m++) fine_offset[m] = 0.0;
        sampled_noise = 0.0;
        ra_noise = 0.0;
        comparator_noise = 0.0;
        seed = 1;
    end

    // Lines of "name index value", and comment lines from '#'; an unknown name or a short line stops the run.
    task automatic load_parameters(input string path);
        int file, fields, index, lines, loaded;
        logic [8*20:1] name;          // Icarus reads %s into a vector, not into a string
        string text;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "adc_model: cannot open %s", path);
        lines = 0;
        loaded = 0;
        while ($fgets(text, file)) begin
            lines++;
            if (text.len() == 0 || text[0] == "#" || text == "\n") continue;
            fields = $sscanf(text, "%s %d %f", name, index, value);
            if (fields != 3) $fatal(1, "adc_model: %s line %0d is not 'name index value'", path, lines);
            loaded++;
            case (name)
                "tap":              tap[index] = value;
                "flash_tap":        flash_tap[index] = value;
                "gain":             gain[index] = value;
                "offset":           offset[index] = value;
                "settling":         settling[index] = value;
                "coarse_offset":    coarse_offset[index] = value;
                "fine_offset":      fine_offset[index] = value;
                "sampled_noise":    sampled_noise = value;
                "ra_noise":         ra_noise = value;
                "comparator_noise": comparator_noise = value;
                "seed":             seed = int'(value);
                default: $fatal(1, "adc_model: unknown parameter %0s in %s", name, path);
            endcase
        end
        $fclose(file);
        if (loaded == 0) $fatal(1, "adc_model: %s holds no parameter", path);
    endtask

    // LOGIC
    logic        track, strc, amp, strf;
    logic [7:0]  sel;
    logic [6:0]  thc = '0;
    logic [30:0] thf = '0;

    adc_logic logic_core (.clk, .rst_n, .thc, .thf, .track, .strc, .amp, .strf, .sel, .d, .dvalid);

    // SAMPLING
    // Input and sub-range references are sampled on the same edge, at the end of TRACK.
    real sampled;

    always @(negedge track) sampled = vin + gaussian(sampled_noise);

    // COARSE FLASH
    // Comparator i sits on flash tap pair 4i and sees the live input.
    always @(posedge strc)
        for (int i = 1; i <= 7; i++)
            thc[i - 1] <= vin + gaussian(comparator_noise) > flash_pair(4 * i) + coarse_offset[i];

    // RESIDUE AND FINE FLASH
    // Subtractor j holds gain x (input - tap pair 4j+2) + offset, and the RA has settled
    // all but its settling fraction of it when STRF rises.
    real residue;
    int  range_index;

    always @(posedge strf) begin
        range_index = -1;
        for (int j = 0; j < 8; j++) if (sel[j]) range_index = j;
        if (range_index < 0)
            residue = 0.0;
        else
            residue = (gain[range_index] * (sampled - tap_pair(4 * range_index + 2)) + offset[range_index])
                      * (1.0 - settling[range_index]);
        residue = residue + gaussian(ra_noise);
        for (int m = 1; m <= 31; m++)
            thf[m - 1] <= residue + gaussian(comparator_noise) > flash_pair(m) + fine_offset[m];
    end

endmodule
