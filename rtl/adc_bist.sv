// Code-density self-test of the converter's DNL, INL and offset for the production tester.
`timescale 1ns / 1ps

// The test expects a slow ramp that over-ranges both ends equally about the ideal mid-scale.
// A sine would need the arcsine correction of the code density, which is not done here.
//
// The histogram of codes 1 to 126 circulates in a ring of plain flip-flops, one word a clock,
// because a random-access array of enable flops with its read multiplexer takes about a thousand
// cells more. A code waits in a small cache until its word comes round. A slow ramp keeps the
// codes of one turn (32 conversions) to a few neighbours, and a cache overflow is flagged.

module adc_bist (
    input  logic        clk,        // gated outside the test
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
    localparam int INCREMENT_BITS = 18; // 126 h - S, signed
    localparam int LOW_BITS = 12;       // the scan adds E in two halves
    localparam int GROUP = 7;           // words taken from the ring in one turn, 126 = 18 x 7
    localparam int QUOTIENT_BITS = 17;  // the result and a rounding bit
    localparam int LAST_STEP = QUOTIENT_BITS + 2;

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

    typedef enum logic [2:0] {IDLE, COUNT, GATHER, PROCESS, READOUT} state_t;

    state_t state;

    // SAMPLE STROBE
    // adc_logic updates D on one falling edge in four, the first time together with DVALID's
    // rise. Both are copied on the next rising edge, and each copy is taken on the rising edge
    // after, so the paths from the logic's falling-edge registers end at a register of their own.
    logic [6:0] code;
    logic       code_valid;
    logic       started;
    logic [1:0] slot;
    logic       sample;

    always_ff @(posedge clk) begin
        code       <= d;
        code_valid <= dvalid;
    end

    assign sample = started ? (slot == 2'd0) : code_valid;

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

    // CAPTURE SYNCHRONIZER
    logic [2:0] capture_sync;
    logic       capture_rise, capture_fall;

    always_ff @(posedge clk) begin
        if (!rst_n) capture_sync <= 3'b000;
        else        capture_sync <= {capture_sync[1:0], capture};
    end

    assign capture_rise = capture_sync[1] && !capture_sync[2];
    assign capture_fall = !capture_sync[1] && capture_sync[2];

    // COUNTING
    logic                       counting, inner_sample, bypass, to_entry;
    logic signed [END_BITS-1:0] end_difference;    // hits of code 127 less those of code 0
    logic                       low_seen, high_seen, end_full;
    logic [SUM_BITS-1:0]        sum;               // hits of codes 1 to 126
    logic [15:0]                total;
    logic [6:0]                 position;          // code whose word is at the head of the ring

    assign counting     = state == COUNT && capture_sync[1] && sample;
    assign inner_sample = counting && code != 7'd0 && code != 7'(TOP);
    assign bypass       = inner_sample && code == position;
    assign to_entry     = inner_sample && code != position;

    // CACHE
    logic [ENTRIES-1:0]                 entry_valid, flush_hit, match, allocate;
    logic [ENTRIES-1:0][6:0]            entry_code;
    logic [ENTRIES-1:0][ENTRY_BITS-1:0] entry_count;
    logic [ENTRY_BITS-1:0]              flush_count;
    logic                               lost, overflow;     // a code found no free cache entry

    for (genvar i = 0; i < ENTRIES; i++) begin : entry
        assign flush_hit[i] = entry_valid[i] && entry_code[i] == position;
        assign match[i]     = entry_valid[i] && entry_code[i] == code;
        if (i == 0) begin : first
            assign allocate[i] = !entry_valid[i];
        end else begin : later
            assign allocate[i] = !entry_valid[i] && &entry_valid[i-1:0];
        end
    end

    assign lost = to_entry && match == '0 && allocate == '0;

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
                    entry_code[i]  <= code;
                    entry_count[i] <= ENTRY_BITS'(1);
                end else if (flush_hit[i]) begin
                    entry_valid[i] <= 1'b0;
                end
            end
            if (lost) overflow <= 1'b1;
        end
    end

    // COUNTERS
    always_ff @(posedge clk) begin
        if (!rst_n || capture_rise) begin
            end_difference <= '0;
            low_seen       <= 1'b0;
            high_seen      <= 1'b0;
            end_full       <= 1'b0;
            sum            <= '0;
            total          <= '0;
        end else if (counting) begin
            if (code == 7'd0) begin
                low_seen <= 1'b1;
                if (end_difference != END_LOW) end_difference <= end_difference - 1'b1;
                else                           end_full       <= 1'b1;
            end
            if (code == 7'(TOP)) begin
                high_seen <= 1'b1;
                if (end_difference != END_HIGH) end_difference <= end_difference + 1'b1;
                else                            end_full       <= 1'b1;
            end
            if (inner_sample && !lost) sum   <= sum + 1'b1;
            if (total != TOTAL_FULL)   total <= total + 1'b1;
        end
    end

    // RING
    // A turn after reset or after capture rises writes zeros, plus what arrived for each code.
    // The scan also leaves zeros, so the ring holds zeros in normal operation.
    logic [WORDS-1:0][HIT_BITS-1:0] ring;
    logic [6:0]                     clear_left;
    logic                           clearing;
    logic [HIT_BITS:0]              head_sum;
    logic [HIT_BITS-1:0]            word;              // head word with its cached hits
    logic                           inner_full;
    logic                           taking;            // the scan takes the head word

    assign head_sum = (clearing ? '0 : {1'b0, ring[0]}) + flush_count + bypass;
    assign word     = head_sum > HIT_FULL ? HIT_FULL : head_sum[HIT_BITS-1:0];

    always_ff @(posedge clk) begin
        ring <= {taking ? '0 : word, ring[WORDS-1:1]};
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            position   <= 7'd1;
            clear_left <= 7'(WORDS);
            clearing   <= 1'b1;
            inner_full <= 1'b0;
        end else begin
            position <= position == 7'(WORDS) ? 7'd1 : position + 7'd1;
            if (capture_rise) begin
                clear_left <= 7'(WORDS);
                clearing   <= 1'b1;
            end else if (clearing) begin
                clear_left <= clear_left - 7'd1;
                clearing   <= clear_left != 7'd1;
            end
            if (capture_rise)             inner_full <= 1'b0;
            else if (head_sum > HIT_FULL) inner_full <= 1'b1;
        end
    end

    // SCAN
    // With S the sum of codes 1 to 126 and E_k = 126 (hits below transition k) - (k - 1) S,
    // DNL_k = (126 h_k - S) / S and INL_k = E_k / S. The scan ranks the codes in integers, and
    // a result is only divided when it is read.
    //
    // The ring moves on every clock, but a code takes four, so the scan takes seven words in one
    // turn and works through them before the next seven come round. The four steps keep every
    // adder of the scan to 18 bits or less at 60 MHz in the slow corner.
    logic [GROUP-1:0][HIT_BITS-1:0] gathered;
    logic [2:0]                     gather_left, group_left;
    logic [1:0]                     phase;
    logic [6:0]                     scan_code;
    logic [HIT_BITS-1:0]            hits_now;          // count of scan_code
    logic signed [INCREMENT_BITS-1:0] increment;       // 126 h - S of scan_code
    logic                           carry;
    logic [HIT_BITS-1:0]            hit_max, hit_min;
    logic [6:0]                     hit_max_code, hit_min_code;
    logic signed [ERROR_BITS-1:0]   error, error_max, error_min;
    logic [6:0]                     error_max_transition, error_min_transition;
    logic [6:0]                     missing;
    logic                           finished;
    logic [3:0]                     reading;           // register being read
    logic [4:0]                     step;              // of the readout loop

    assign hits_now = gathered[0];
    assign taking   = state == GATHER && !clearing && (gather_left != '0 || position == scan_code);

    // PRODUCT
    // One 126 x multiplier serves the scan and the DNL and offset numerators.
    logic signed [ERROR_BITS-1:0] factor, product;

    always_comb begin
        if (state != READOUT) factor = ERROR_BITS'(hits_now);
        else case (reading)
            DNL_MAX: factor = ERROR_BITS'(hit_max);
            DNL_MIN: factor = ERROR_BITS'(hit_min);
            default: factor = ERROR_BITS'(end_difference);
        endcase
    end

    assign product = (factor <<< 7) - (factor <<< 1)
                   - (state == READOUT && reading == OFFSET ? '0 : ERROR_BITS'(sum));

    // DIVISION
    // A result is round(256 N / S). The 17 quotient bits of 512 |N| / S are the result and
    // its rounding bit, and a negative result is formed as ~q + 1 - r. N is first held in the
    // scan's E register, which is free by then.
    //
    // |DNL| and |INL| stay under 126 LSB and |N| of the offset under 63 x 1024, so a result can
    // only reach the limit of its register when S < 512, and then |N| < 2^16.
    logic signed [ERROR_BITS-1:0] numerator;
    logic [ERROR_BITS-1:0]        magnitude;
    logic                         negative, too_large, clip;
    logic [QUOTIENT_BITS-1:0]     remainder, quotient, shifted;
    logic [QUOTIENT_BITS:0]       difference;
    logic [15:0]                  rounded, result;

    // the offset is 63 (h_127 - h_0) / S
    always_comb begin
        case (reading)
            INL_MAX: numerator = error_max;
            INL_MIN: numerator = error_min;
            OFFSET:  numerator = product >>> 1;
            default: numerator = product;
        endcase
    end

    assign magnitude  = error < 0 ? ERROR_BITS'(-error) : ERROR_BITS'(error);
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
        end else if (capture_rise) begin
            state    <= COUNT;
            finished <= 1'b0;
        end else begin
            case (state)
                COUNT: if (capture_fall) begin
                    state                <= GATHER;
                    scan_code            <= 7'd1;
                    gather_left          <= '0;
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

                // the first word waits for the clearing turn, and takes in what is still cached
                GATHER: if (taking) begin
                    gathered <= {word, gathered[GROUP-1:1]};
                    if (gather_left == '0) begin
                        gather_left <= 3'(GROUP - 1);
                    end else begin
                        gather_left <= gather_left - 3'd1;
                        if (gather_left == 3'd1) begin
                            state      <= PROCESS;
                            group_left <= 3'(GROUP);
                            phase      <= 2'd0;
                        end
                    end
                end

                // the first code of a tie is kept
                PROCESS: begin
                    phase <= phase + 2'd1;
                    case (phase)
                        2'd0: begin
                            increment <= INCREMENT_BITS'(product);
                            if (hits_now > hit_max) begin
                                hit_max      <= hits_now;
                                hit_max_code <= scan_code;
                            end
                            if (hits_now < hit_min) begin
                                hit_min      <= hits_now;
                                hit_min_code <= scan_code;
                            end
                            if (hits_now == '0) missing <= missing + 7'd1;
                        end
                        2'd1: {carry, error[LOW_BITS-1:0]} <= error[LOW_BITS-1:0] + increment[LOW_BITS-1:0];
                        2'd2: error[ERROR_BITS-1:LOW_BITS] <= error[ERROR_BITS-1:LOW_BITS] + carry
                                  + (ERROR_BITS - LOW_BITS)'(increment >>> LOW_BITS);
                        default: begin
                            if (error > error_max) begin
                                error_max            <= error;
                                error_max_transition <= scan_code + 7'd1;
                            end
                            if (error < error_min) begin
                                error_min            <= error;
                                error_min_transition <= scan_code + 7'd1;
                            end
                            gathered   <= {gathered[0], gathered[GROUP-1:1]};
                            scan_code  <= scan_code + 7'd1;
                            group_left <= group_left - 3'd1;
                            if (scan_code == 7'(WORDS)) begin
                                state    <= READOUT;
                                finished <= 1'b1;
                            end else if (group_left == 3'd1) begin
                                state <= GATHER;
                            end
                        end
                    endcase
                end

                // the readout's numerator, see below
                READOUT: if (step == 5'd1) error <= numerator;

                default: ;
            endcase
        end
    end

    // READOUT
    // The addressed register is read, or divided, over and over in a loop of 21 cycles. The
    // address is taken without a synchronizer: a change at the sampling edge spoils one loop
    // at most, and its data is not used before two loops have passed.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            step    <= '0;
            reading <= STATUS;
        end else if (step == 5'd0) begin
            reading <= address;
            step    <= 5'd1;
        end else if (step == 5'd1) begin
            step <= 5'd2;
        end else if (step == 5'd2) begin
            negative  <= error < 0;
            too_large <= sum[SUM_BITS-1:9] == '0 && magnitude[15:7] >= sum[8:0];
            remainder <= QUOTIENT_BITS'(magnitude >> 8);
            quotient  <= {magnitude[7:0], 9'b0};
            step      <= 5'd3;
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

    assign done = finished;

    // RESULT REGISTERS
    logic [15:0] status, value;
    logic        shown;

    assign status = {9'b0, overflow, finished && sum == '0, !low_seen || !high_seen,
                     inner_full || end_full, state == GATHER || state == PROCESS, state == COUNT,
                     finished};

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
            DNL_MAX, DNL_MIN, INL_MAX, INL_MIN, OFFSET:
                                value = result;
            default:            value = '0;
        endcase
    end

    // The scan's registers are not reset, so until a scan has finished only the status and
    // the counters are shown.
    assign shown = finished || reading == STATUS || reading == TOTAL || reading == INNER;

    always_ff @(posedge clk) begin
        if (!rst_n)                                data <= '0;
        else if (step == 5'(LAST_STEP) + 5'd1) data <= shown ? value : '0;
    end

endmodule
