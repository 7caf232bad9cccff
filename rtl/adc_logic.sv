// Conversion timing, coarse select and overlap correction of the subranging ADC.
`timescale 1ns / 1ps

module adc_logic (
    input  logic        clk,      // 4 x fs, both edges used
    input  logic        rst_n,    // synchronous, active low
    input  logic [6:0]  thc,      // coarse thermometer
    input  logic [30:0] thf,      // fine thermometer
    output logic        track,
    output logic        strc,
    output logic        amp,
    output logic        strf,
    output logic [7:0]  sel,      // one-hot residue select
    output logic [6:0]  d,        // offset binary
    output logic        dvalid
);

    logic [1:0] phase;            // rising edges since the conversion started
    logic       amp_late;         // AMP from fall 1 until fall 0
    logic [2:0] coarse_count;
    logic [7:0] sel_onehot;

    // ONES COUNT
    // Counting, not decoding, keeps a bubbled thermometer to one range.
    function automatic logic [4:0] count_ones(input logic [30:0] bits);
        logic [4:0] total;
        total = '0;
        for (int i = 0; i < 31; i++) total += 5'(bits[i]);
        return total;
    endfunction

    function automatic logic [2:0] count_coarse(input logic [6:0] bits);
        return 3'(count_ones({24'b0, bits}));
    endfunction

    // D = 16 j + F - 8, clipped to the output range
    function automatic logic [6:0] correct(input logic [2:0] coarse, input logic [4:0] fine);
        logic signed [8:0] sum;
        sum = 9'sd16 * $signed({6'b0, coarse}) + $signed({4'b0, fine}) - 9'sd8;
        if (sum < 0) return 7'd0;
        if (sum > 127) return 7'd127;
        return sum[6:0];
    endfunction

    // RISING EDGES
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            phase  <= 2'd3;               // the first edge after reset is rise 0
            track  <= 1'b0;
            strc   <= 1'b0;
            d      <= 7'd0;
            dvalid <= 1'b0;
        end else begin
            phase <= phase + 2'd1;
            track <= (phase == 2'd3);
            strc  <= (phase != 2'd3);
            if (phase == 2'd3 && amp_late) begin
                d      <= correct(coarse_count, count_ones(thf));
                dvalid <= 1'b1;
            end
        end
    end

    // FALLING EDGES
    always_ff @(negedge clk) begin
        if (!rst_n) begin
            amp_late     <= 1'b0;
            strf         <= 1'b0;
            coarse_count <= 3'd0;
            sel_onehot   <= 8'd0;
        end else begin
            amp_late <= strc;             // strc is low before the first conversion
            strf     <= strc && (phase == 2'd3);
            if (phase == 2'd1) begin
                coarse_count <= count_coarse(thc);
                sel_onehot   <= 8'd1 << count_coarse(thc);
            end
        end
    end

    // AMP ends at rise 0, a half period before amp_late does
    assign amp = amp_late && (phase != 2'd0);
    assign sel = amp ? sel_onehot : 8'd0;

endmodule
