// Reset bench of the digital block (bacora_logic: trim search and fuse programming): every output
// bit must be 0 or 1 once reset has acted, with the oscillator running and start, burn and enable
// driven, and still after a few reference cycles with rst_n high and start and burn low.
// Prints "unknown_output_bits N" (x or z bits summed over both checks) and
// "reset_tb_end" as its last line.
`timescale 1ns / 1ps
module reset_tb;
    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b1;
    logic        start   = 1'b0;
    logic        osc_clk = 1'b0;
    logic        burn    = 1'b0;
    logic        enable  = 1'b0;
    logic [5:0]  fcode   = 6'b100100;  // an unprogrammed store
    logic        flock   = 1'b0;
    wire  [5:0]  trim;
    wire         search_done;
    wire  [11:0] count;
    wire         en;
    wire  [6:0]  prog;
    wire  [1:0]  mread;
    wire         vpp_on, fsel, prog_busy, prog_done, prog_error;

    bacora_logic dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .osc_clk(osc_clk), .burn(burn),
        .enable(enable), .fcode(fcode), .flock(flock), .trim(trim), .search_done(search_done),
        .count(count), .en(en), .prog(prog), .mread(mread), .vpp_on(vpp_on), .fsel(fsel),
        .prog_busy(prog_busy), .prog_done(prog_done), .prog_error(prog_error)
    );

    always #500   clk_ref = ~clk_ref;  // 1 MHz reference
    always #4970  osc_clk = ~osc_clk;  // about 100.6 kHz, no phase relation to clk_ref

    localparam int WIDTH = 34;
    wire [WIDTH-1:0] outputs = {trim, search_done, count, en, prog, mread, vpp_on, fsel, prog_busy,
                                prog_done, prog_error};

    function automatic int unknown_bits(input logic [WIDTH-1:0] v);
        int n = 0;
        for (int i = 0; i < WIDTH; i++)
            if (v[i] === 1'bx || v[i] === 1'bz) n++;
        return n;
    endfunction

    int after_reset, after_release;

    initial begin
        // a few cycles with no reset yet: the registers hold x
        repeat (3) @(posedge clk_ref);
        #137 rst_n = 1'b0;  // asserted between clock edges: the reset is asynchronous
        start  = 1'b1;
        burn   = 1'b1;
        enable = 1'b1;
        repeat (4) @(posedge clk_ref);
        #100 start = 1'b0;
        burn = 1'b0;
        repeat (4) @(posedge clk_ref);
        after_reset = unknown_bits(outputs);
        $display("after reset: %b (%0d unknown)", outputs, after_reset);
        @(negedge clk_ref) rst_n = 1'b1;  // released in step with the reference
        repeat (8) @(posedge clk_ref);
        #1;
        after_release = unknown_bits(outputs);
        $display("8 cycles after release: %b (%0d unknown)", outputs, after_release);
        $display("unknown_output_bits %0d", after_reset + after_release);
        $display("reset_tb_end");
        $finish;
    end
endmodule
