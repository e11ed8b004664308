// d_cosim wrapper of the digital block: one input vector and two output vectors, so that
// ngspice's bridges meet the ports in a fixed order, and the timescale that ivlng needs.
// ivlng stalls on a port wider than 32 bits, so the outputs are split in two.
//   in         = {clk_ref, rst_n, start, osc_clk, burn, enable, fcode[5:0], flock}
//   out_search = {trim[5:0], search_done, count[11:0]}
//   out_fuse   = {en, prog[6:0], mread[1:0], vpp_on, fsel, prog_busy, prog_done, prog_error}
`timescale 1ns / 1ps

module bacora_logic_cosim (
    input  logic [12:0] in,
    output logic [18:0] out_search,
    output logic [14:0] out_fuse
);
    bacora_logic dut (
        .clk_ref(in[12]), .rst_n(in[11]), .start(in[10]), .osc_clk(in[9]), .burn(in[8]),
        .enable(in[7]), .fcode(in[6:1]), .flock(in[0]),
        .trim(out_search[18:13]), .search_done(out_search[12]), .count(out_search[11:0]),
        .en(out_fuse[14]), .prog(out_fuse[13:7]), .mread(out_fuse[6:5]), .vpp_on(out_fuse[4]),
        .fsel(out_fuse[3]), .prog_busy(out_fuse[2]), .prog_done(out_fuse[1]),
        .prog_error(out_fuse[0])
    );
endmodule
