// Converter logic with its code-density self-test, whose clock runs only while the test is enabled.
`timescale 1ns / 1ps

module adc_digital (
    input  logic        clk,          // 4 x fs, both edges used
    input  logic        rst_n,        // synchronous, active low
    input  logic [6:0]  thc,          // coarse thermometer
    input  logic [30:0] thf,          // fine thermometer
    output logic        track,
    output logic        strc,
    output logic        amp,
    output logic        strf,
    output logic [7:0]  sel,          // one-hot residue select
    output logic [6:0]  d,            // offset binary
    output logic        dvalid,
    input  logic        bist_enable,  // self-test: high for the whole test, asynchronous
    input  logic        capture,      // self-test: high while the tester's ramp runs
    input  logic [3:0]  address,      // self-test result register
    output logic [15:0] data,
    output logic        done
);

    adc_logic conversion (
        .clk, .rst_n, .thc, .thf, .track, .strc, .amp, .strf, .sel, .d, .dvalid
    );

    // SELF-TEST CLOCK
    // The clock also runs while RST_N is low, so that the self-test's synchronous reset works
    // with the test disabled.
    logic [1:0] enable_sync;
    logic       clock_on;
    logic       test_clk;

    always_ff @(posedge clk) begin
        if (!rst_n) enable_sync <= 2'b00;
        else        enable_sync <= {enable_sync[0], bist_enable};
        clock_on <= !rst_n || enable_sync[1];
    end

`ifdef OPENROAD_CLKGATE
    OPENROAD_CLKGATE gate (.CK(clk), .E(clock_on), .GCK(test_clk));
`else
    // Simulation and plain synthesis hold the enable through the high half of CLK in a
    // falling-edge register, where the kit's gate uses a latch.
    logic enable_held;

    always_ff @(negedge clk) enable_held <= clock_on;

    assign test_clk = clk && enable_held;
`endif

    adc_bist self_test (
        .clk(test_clk), .rst_n, .d, .dvalid, .capture, .address, .data, .done
    );

endmodule
