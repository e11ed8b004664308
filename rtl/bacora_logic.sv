// Digital block of the Bacora sleep clock: the trim search and the fuse programming sequence on
// one reference clock, clk_ref.
//
// The search's code drives the macro's TRIM pins. A rising edge of burn burns the code of a
// finished search into the fuses (fuse_prog); while that runs, fuse_prog drives the macro's EN,
// and otherwise EN follows enable. en is a register, so that it never glitches between the two:
// the store reads at each rising EN.
//
// start, burn, enable and rst_n come from logic on clk_ref; rst_n asserts asynchronously and
// is released in step with clk_ref. osc_clk is the macro's CLK, sampled through trim_search's
// synchroniser. fcode and flock are the store's outputs, sampled by fuse_prog only when they have
// been still for tens of microseconds.
`timescale 1ns / 1ps

module bacora_logic #(
    parameter int REF_HZ    = 1_000_000,
    parameter int TARGET_HZ = 100_000
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osc_clk,
    input  logic        burn,
    input  logic        enable,
    input  logic [5:0]  fcode,
    input  logic        flock,
    output logic [5:0]  trim,
    output logic        search_done,
    output logic [11:0] count,
    output logic        en,
    output logic [6:0]  prog,
    output logic [1:0]  mread,
    output logic        vpp_on,
    output logic        fsel,
    output logic        prog_busy,
    output logic        prog_done,
    output logic        prog_error
);

    trim_search #(.REF_HZ(REF_HZ), .TARGET_HZ(TARGET_HZ)) search (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .osc_clk(osc_clk),
        .code(trim), .done(search_done), .count(count)
    );

    logic prog_en;

    fuse_prog #(.REF_HZ(REF_HZ)) programmer (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(burn), .code(trim), .code_valid(search_done),
        .fcode(fcode), .flock(flock), .prog(prog), .en(prog_en), .mread(mread), .vpp_on(vpp_on),
        .fsel(fsel), .busy(prog_busy), .done(prog_done), .error(prog_error)
    );

    // the macro's EN: the sequence's while it runs
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) en <= 1'b0;
        else        en <= prog_busy ? prog_en : enable;

endmodule
