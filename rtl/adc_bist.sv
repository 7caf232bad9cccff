// Code-density self-test of the converter's DNL, INL and offset for the production tester.
`timescale 1ns / 1ps

// The test expects a slow ramp that over-ranges both ends equally about the ideal mid-scale.
// A sine would need the arcsine correction of the code density, which is not done here.
//
// The histogram of codes 1 to 126 circulates in a ring of plain flip-flops, one word a clock,
// because a random-access array of enable flops with its read multiplexer is about twice the
// size. A code waits in a small cache until its word comes round. A slow ramp keeps the codes
// of one turn (32 conversions) to a few neighbours, and a cache overflow is flagged.

module adc_bist (
    input  logic        clk,
    input  logic        rst_n,      // synchronous, active low
    input  logic [6:0]  d,
    input  logic        dvalid,
    input  logic        capture,    // high while the tester's ramp runs, asynchronous
    input  logic [3:0]  address,    // asynchronous
    output logic [15:0] data,
    output logic        done
);

    localparam int TOP = 127;
    localparam int WORDS = TOP - 1;
    localparam int HIT_BITS = 8;        // 64 hits a code leave room for a DNL of +2.98 LSB
    localparam int ENTRIES = 4;
    localparam int ENTRY_BITS = 6;      // at most 32 conversions in one turn
    localparam int END_BITS = 11;       // signed, up to 16 LSB of offset at 64 hits a code
    localparam int SUM_BITS = 16;
    localparam int ERROR_BITS = 23;     // 125 x 126 x 255 < 2^22, signed
    localparam int QUOTIENT_BITS = 17;  // the result and a rounding bit
    localparam int LAST_STEP = QUOTIENT_BITS + 1;

    localparam logic [HIT_BITS-1:0] HIT_FULL = '1;
    localparam logic [END_BITS-1:0] END_HIGH = {1'b0, {(END_BITS - 1){1'b1}}};
    localparam logic [END_BITS-1:0] END_LOW = {1'b1, {(END_BITS - 1){1'b0}}};
    localparam logic [15:0]         TOTAL_FULL = '1;
    localparam logic [15:0]         RESULT_HIGH = 16'h7fff;
    localparam logic [15:0]         RESULT_LOW = 16'h8000;

    // REGISTER MAP
    localparam logic [3:0] STATUS = 4'd0;
    localparam logic [3:0] DNL_MAX = 4'd1;
    localparam logic [3:0] DNL_MAX_CODE = 4'd2;
    localparam logic [3:0] DNL_MIN = 4'd3;
    localparam logic [3:0] DNL_MIN_CODE = 4'd4;
    localparam logic [3:0] INL_MAX = 4'd5;
    localparam logic [3:0] INL_MAX_TRANSITION = 4'd6;
    localparam logic [3:0] INL_MIN = 4'd7;
    localparam logic [3:0] INL_MIN_TRANSITION = 4'd8;
    localparam logic [3:0] OFFSET = 4'd9;
    localparam logic [3:0] MISSING = 4'd10;
    localparam logic [3:0] TOTAL = 4'd11;
    localparam logic [3:0] INNER = 4'd12;

    typedef enum logic [2:0] {IDLE, COUNT, WAIT, SUM, SCAN, READOUT} state_t;

    state_t state;

    // SAMPLE STROBE
    // adc_logic updates D on one rising edge in four, the first time together with DVALID's
    // rise. Each code is taken on the edge after its update.
    logic       started;
    logic [1:0] slot;
    logic       sample;

    assign sample = started ? (slot == 2'd0) : dvalid;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            started <= 1'b0;
            slot    <= 2'd0;
        end else if (sample) begin
            started <= 1'b1;
            slot    <= 2'd1;
        end else if (started) begin
            slot <= slot + 2'd1;
        end
    end

    // SYNCHRONIZERS
    logic [2:0] capture_sync;
    logic       capture_rise, capture_fall;
    logic [3:0] address_meta, address_sync;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            capture_sync <= 3'b000;
            address_meta <= 4'd0;
            address_sync <= 4'd0;
        end else begin
            capture_sync <= {capture_sync[1:0], capture};
            address_meta <= address;
            address_sync <= address_meta;
        end
    end

    assign capture_rise = capture_sync[1] && !capture_sync[2];
    assign capture_fall = !capture_sync[1] && capture_sync[2];

    // COUNTING
    logic                       counting, inner_sample, bypass, to_entry;
    logic signed [END_BITS-1:0] end_difference;    // hits of code 127 less those of code 0
    logic                       low_seen, high_seen, end_full;
    logic [15:0]                total;
    logic [6:0]                 position;          // code whose word is at the head of the ring

    assign counting     = state == COUNT && capture_sync[1] && sample;
    assign inner_sample = counting && d != 7'd0 && d != 7'(TOP);
    assign bypass       = inner_sample && d == position;
    assign to_entry     = inner_sample && d != position;

    always_ff @(posedge clk) begin
        if (!rst_n || capture_rise) begin
            end_difference <= '0;
            low_seen       <= 1'b0;
            high_seen      <= 1'b0;
            end_full       <= 1'b0;
            total          <= '0;
        end else if (counting) begin
            if (d == 7'd0) begin
                low_seen <= 1'b1;
                if (end_difference != END_LOW) end_difference <= end_difference - 1'b1;
                else                           end_full       <= 1'b1;
            end
            if (d == 7'(TOP)) begin
                high_seen <= 1'b1;
                if (end_difference != END_HIGH) end_difference <= end_difference + 1'b1;
                else                            end_full       <= 1'b1;
            end
            if (total != TOTAL_FULL) total <= total + 1'b1;
        end
    end

    // CACHE
    logic [ENTRIES-1:0]                 entry_valid, flush_hit, match, allocate;
    logic [ENTRIES-1:0][6:0]            entry_code;
    logic [ENTRIES-1:0][ENTRY_BITS-1:0] entry_count;
    logic [ENTRY_BITS-1:0]              flush_count;
    logic                               overflow;

    for (genvar i = 0; i < ENTRIES; i++) begin : entry
        assign flush_hit[i] = entry_valid[i] && entry_code[i] == position;
        assign match[i]     = entry_valid[i] && entry_code[i] == d;
        if (i == 0) begin : first
            assign allocate[i] = !entry_valid[i];
        end else begin : later
            assign allocate[i] = !entry_valid[i] && &entry_valid[i-1:0];
        end
    end

    always_comb begin
        flush_count = '0;
        for (int i = 0; i < ENTRIES; i++)
            if (flush_hit[i]) flush_count |= entry_count[i];
    end

    always_ff @(posedge clk) begin
        if (!rst_n || capture_rise) begin
            entry_valid <= '0;
            overflow    <= 1'b0;
        end else begin
            for (int i = 0; i < ENTRIES; i++) begin
                if (to_entry && match[i]) begin
                    entry_count[i] <= entry_count[i] + 1'b1;
                end else if (to_entry && match == '0 && allocate[i]) begin
                    entry_valid[i] <= 1'b1;
                    entry_code[i]  <= d;
                    entry_count[i] <= ENTRY_BITS'(1);
                end else if (flush_hit[i]) begin
                    entry_valid[i] <= 1'b0;
                end
            end
            if (to_entry && match == '0 && allocate == '0) overflow <= 1'b1;
        end
    end

    // RING
    // A turn after reset or after capture rises writes zeros, plus what arrived for each code.
    // The scan also leaves zeros, so the ring does not toggle in normal operation.
    logic [WORDS-1:0][HIT_BITS-1:0] ring;
    logic [6:0]                     clear_left;
    logic [HIT_BITS:0]              head_sum;
    logic [HIT_BITS-1:0]            word;              // head word with its cached hits
    logic                           inner_full;

    assign head_sum = (clear_left != '0 ? '0 : {1'b0, ring[0]}) + flush_count + bypass;
    assign word     = head_sum > HIT_FULL ? HIT_FULL : head_sum[HIT_BITS-1:0];

    always_ff @(posedge clk) begin
        ring <= {state == SCAN ? '0 : word, ring[WORDS-1:1]};
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            position   <= 7'd1;
            clear_left <= 7'(WORDS);
            inner_full <= 1'b0;
        end else begin
            position <= position == 7'(WORDS) ? 7'd1 : position + 7'd1;
            if (capture_rise)          clear_left <= 7'(WORDS);
            else if (clear_left != '0) clear_left <= clear_left - 7'd1;
            if (capture_rise)          inner_full <= 1'b0;
            else if (head_sum > HIT_FULL) inner_full <= 1'b1;
        end
    end

    // SCAN
    // With S the sum of codes 1 to 126 and E_k = 126 (hits below transition k) - (k - 1) S,
    // DNL_k = (126 h_k - S) / S and INL_k = E_k / S. The scan finds the worst codes in integers,
    // and a result is only divided when it is read.
    logic [SUM_BITS-1:0]          sum;               // hits of codes 1 to 126
    logic [HIT_BITS-1:0]          hit_max, hit_min;
    logic [6:0]                   hit_max_code, hit_min_code;
    logic signed [ERROR_BITS-1:0] error, error_next, error_max, error_min;
    logic [6:0]                   error_max_transition, error_min_transition;
    logic [6:0]                   missing;
    logic                         finished;
    logic [3:0]                   reading;           // register being divided

    // PRODUCT
    // One 126 x multiplier serves the scan and the DNL and offset numerators.
    logic signed [ERROR_BITS-1:0] factor, product;

    always_comb begin
        if (state != READOUT) factor = ERROR_BITS'(word);
        else case (reading)
            DNL_MAX: factor = ERROR_BITS'(hit_max);
            DNL_MIN: factor = ERROR_BITS'(hit_min);
            default: factor = ERROR_BITS'(end_difference);
        endcase
    end

    assign product    = (factor <<< 7) - (factor <<< 1)
                      - (state == READOUT && reading == OFFSET ? '0 : ERROR_BITS'(sum));
    assign error_next = error + product;

    // DIVISION
    // A result is round(256 N / S). The 17 quotient bits of 512 |N| / S are the result and
    // its rounding bit, and a negative result is formed as ~q + 1 - r.
    logic [4:0]                   step;
    logic signed [ERROR_BITS-1:0] numerator;
    logic [ERROR_BITS-1:0]        magnitude;
    logic                         too_large;
    logic                         negative;
    logic [QUOTIENT_BITS-1:0]     remainder, quotient, shifted;
    logic [QUOTIENT_BITS:0]       difference;
    logic [15:0]                  rounded, result;
    logic                         clip;

    // the offset is 63 (h_127 - h_0) / S
    always_comb begin
        case (reading)
            INL_MAX: numerator = error_max;
            INL_MIN: numerator = error_min;
            OFFSET:  numerator = product >>> 1;
            default: numerator = product;
        endcase
    end

    assign magnitude  = numerator < 0 ? ERROR_BITS'(-numerator) : ERROR_BITS'(numerator);
    assign too_large  = magnitude[ERROR_BITS-1:7] >= sum;
    assign shifted    = {remainder[QUOTIENT_BITS-2:0], quotient[QUOTIENT_BITS-1]};
    assign difference = {1'b0, shifted} - (QUOTIENT_BITS + 1)'(sum);
    assign rounded    = (quotient[16:1] ^ {16{negative}}) + 16'(quotient[0] ^ negative);

    assign clip   = too_large || (!negative && rounded[15]);
    assign result = clip ? (negative ? RESULT_LOW : RESULT_HIGH) : rounded;

    // SEQUENCE
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state    <= IDLE;
            finished <= 1'b0;
            sum      <= '0;
        end else if (capture_rise) begin
            state    <= COUNT;
            finished <= 1'b0;
            sum      <= '0;
        end else begin
            case (state)
                COUNT: if (capture_fall) state <= WAIT;

                WAIT: if (position == 7'd1 && clear_left == '0) begin
                    state <= SUM;
                    sum   <= SUM_BITS'(word);
                end

                SUM: begin
                    sum <= sum + SUM_BITS'(word);
                    if (position == 7'(WORDS)) begin
                        state                <= SCAN;
                        hit_max              <= '0;
                        hit_min              <= HIT_FULL;
                        hit_max_code         <= 7'd1;
                        hit_min_code         <= 7'd1;
                        error                <= '0;
                        error_max            <= '0;
                        error_min            <= '0;
                        error_max_transition <= 7'd1;
                        error_min_transition <= 7'd1;
                        missing              <= '0;
                    end
                end

                // the first code of a tie is kept
                SCAN: begin
                    if (word > hit_max) begin
                        hit_max      <= word;
                        hit_max_code <= position;
                    end
                    if (word < hit_min) begin
                        hit_min      <= word;
                        hit_min_code <= position;
                    end
                    if (error_next > error_max) begin
                        error_max            <= error_next;
                        error_max_transition <= position + 7'd1;
                    end
                    if (error_next < error_min) begin
                        error_min            <= error_next;
                        error_min_transition <= position + 7'd1;
                    end
                    error <= error_next;
                    if (word == '0) missing <= missing + 7'd1;
                    if (position == 7'(WORDS)) begin
                        state    <= READOUT;
                        finished <= 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // READOUT
    // The addressed register is read, or divided, over and over in a loop of 20 cycles.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            step    <= '0;
            reading <= STATUS;
        end else if (step == 5'd0) begin
            reading <= address_sync;
            step    <= 5'd1;
        end else if (step == 5'd1) begin
            negative  <= numerator < 0;
            remainder <= QUOTIENT_BITS'(magnitude >> 8);
            quotient  <= {magnitude[7:0], 9'b0};
            step      <= 5'd2;
        end else if (step <= 5'(LAST_STEP)) begin
            if (!difference[QUOTIENT_BITS]) begin
                remainder <= difference[QUOTIENT_BITS-1:0];
                quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b1};
            end else begin
                remainder <= shifted;
                quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b0};
            end
            step <= step + 5'd1;
        end else begin
            step <= '0;
        end
    end

    // RESULT REGISTERS
    logic [15:0] status, value;
    logic        shown;

    assign status = {9'b0, overflow, finished && sum == '0, !low_seen || !high_seen,
                     inner_full || end_full, state == WAIT || state == SUM || state == SCAN,
                     state == COUNT, finished};

    always_comb begin
        case (reading)
            STATUS:             value = status;
            DNL_MAX_CODE:       value = 16'(hit_max_code);
            DNL_MIN_CODE:       value = 16'(hit_min_code);
            INL_MAX_TRANSITION: value = 16'(error_max_transition);
            INL_MIN_TRANSITION: value = 16'(error_min_transition);
            MISSING:            value = 16'(missing);
            TOTAL:              value = total;
            INNER:              value = sum;
            default:            value = result;
        endcase
    end

    // The scan's registers are not reset, so until a scan has finished only the status and
    // the counters are shown.
    assign shown = finished || reading == STATUS || reading == TOTAL || reading == INNER;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            data <= '0;
            done <= 1'b0;
        end else begin
            done <= finished && !capture_rise;
            if (step == 5'(LAST_STEP) + 5'd1) data <= shown ? value : '0;
        end
    end

endmodule
