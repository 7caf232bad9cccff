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

    logic [1:0]  phase;           // rising edges since the conversion started
    logic        amp_late;        // AMP from fall 1 until fall 0
    logic [2:0]  coarse_count;
    logic [7:0]  sel_late;        // SEL from fall 1 until fall 0
    logic [30:0] fine;            // THF taken at rise 0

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
    // THF is taken at rise 0, while STRF still holds the fine decision, and is counted and
    // corrected into D in the half period up to fall 0.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            phase <= 2'd3;                // the first edge after reset is rise 0
            track <= 1'b0;
            strc  <= 1'b0;
        end else begin
            phase <= phase + 2'd1;
            track <= (phase == 2'd3);
            strc  <= (phase != 2'd3);
        end
    end

    // fall 0 reads the copy of rise 0
    always_ff @(posedge clk) fine <= thf;

    // FALLING EDGES
    always_ff @(negedge clk) begin
        if (!rst_n) begin
            amp_late     <= 1'b0;
            strf         <= 1'b0;
            coarse_count <= 3'd0;
            sel_late     <= 8'd0;
            d            <= 7'd0;
            dvalid       <= 1'b0;
        end else begin
            amp_late <= strc;             // strc is low before the first conversion
            strf     <= strc && (phase == 2'd3);
            if (phase == 2'd1) begin
                coarse_count <= count_coarse(thc);
                sel_late     <= 8'd1 << count_coarse(thc);
            end else if (phase == 2'd0) begin
                sel_late <= 8'd0;
            end
            if (phase == 2'd0 && amp_late) begin
                d      <= correct(coarse_count, count_ones(fine));
                dvalid <= 1'b1;
            end
        end
    end

    // PHASE OUTPUTS
    // Each is one gate from a falling-edge register and STRC, to meet the 2.5 ns output budget.
    // AMP and SEL end with STRC at rise 0, a half period before their own registers do.
    assign amp = amp_late && strc;
    assign sel = sel_late & {8{strc}};

endmodule
