// Converter logic with its code-density self-test on the same clock.
`timescale 1ns / 1ps

module adc_digital (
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
    output logic        dvalid,
    input  logic        capture,  // self-test: high while the tester's ramp runs
    input  logic [3:0]  address,  // self-test result register
    output logic [15:0] data,
    output logic        done
);

    adc_logic conversion (
        .clk, .rst_n, .thc, .thf, .track, .strc, .amp, .strf, .sel, .d, .dvalid
    );

    adc_bist self_test (
        .clk, .rst_n, .d, .dvalid, .capture, .address, .data, .done
    );

endmodule
