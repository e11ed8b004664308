// Fuse programming sequence of the Bacora sleep clock's code store.
//
// Takes the searched code and burns it into the macro's one-time-programmable store: the six code
// fuses hold code XOR 100100b (a blown fuse is 1), the seventh is FLOCK. On a rising edge of start:
//   1. blank read: EN low, then high; FCODE must read 36 and FLOCK 0 (an unprogrammed part);
//   2. program: each code fuse to be blown gets one strobe of PROG (one-hot) with EN low;
//   3. read back at the high margin (MREAD = 01), then at the low margin (10): FCODE must read the
//      code and FLOCK 0;
//   4. program FLOCK (PROG6);
//   5. read back at 01 and 10, then a normal read (00): FCODE the code, FLOCK 1.
// A read that differs in any bit stops the sequence at once: error and done rise, no further fuse
// is strobed, fsel stays low. Otherwise done rises with fsel high, so that the fuses drive the banks.
//
// Reads. The store reads at each rising EN, self-timed within 2 us, and holds its outputs until the
// next rising EN. So each read sets mread with EN low for EN_LOW_US, raises EN, and samples FCODE and
// FLOCK READ_WAIT_US later, when they have been still for tens of microseconds: they are sampled
// without a synchroniser.
//
// Programming supply. VPP must be open or at VSS whenever EN is high: the macro pulls VPP to VSS
// while EN is high and no PROG is asserted. vpp_on asks the tester for VPP, 2.5 V +-5%:
//   - vpp_on rises with EN already low; the first strobe begins VPP_SETTLE_US later, by when VPP
//     must be within its range;
//   - each strobe is STROBE_US long, with STROBE_GAP_US between strobes, all PROG low in the gap;
//   - vpp_on falls STROBE_GAP_US after the last strobe ends; EN rises VPP_SETTLE_US later, by when
//     the tester must have opened VPP or pulled it to VSS.
// vpp_on is high twice: for the code fuses and for FLOCK. With the code 36 no code fuse is strobed,
// but vpp_on still rises for the settling times.
//
// start: a rising edge while idle begins the sequence; one while busy is ignored.
// code_valid: high while code holds a finished search's result; a start without it is an error.
// rst_n: asserts asynchronously and must be released in step with clk_ref, as trim_search's.
`timescale 1ns / 1ps

module fuse_prog #(
    parameter int REF_HZ = 1_000_000
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic [5:0] code,
    input  logic       code_valid,
    input  logic [5:0] fcode,
    input  logic       flock,
    output logic [6:0] prog,
    output logic       en,
    output logic [1:0] mread,
    output logic       vpp_on,
    output logic       fsel,
    output logic       busy,
    output logic       done,
    output logic       error
);

    localparam int CYCLES_PER_US = REF_HZ / 1_000_000;
    localparam int STROBE_US     = 10;  // the store's program strobe
    localparam int STROBE_GAP_US = 2;   // all PROG low between strobes: one fuse at a time
    localparam int VPP_SETTLE_US = 20;  // the tester's VPP ramp, up and down
    localparam int EN_LOW_US     = 10;  // EN low before a read, so that its rise starts one
    localparam int READ_WAIT_US  = 40;  // the store's read takes at most 2 us
    localparam int LONGEST       = READ_WAIT_US * CYCLES_PER_US;
    localparam int TIMER_W       = $clog2(LONGEST + 1);

    localparam logic [5:0] RESET_CODE = 6'b100100;  // the reading of unblown fuses

    function automatic logic [TIMER_W-1:0] cycles(input int us);
        cycles = TIMER_W'(us * CYCLES_PER_US - 1);
    endfunction

    // the steps of the sequence, in order
    localparam logic [2:0] BLANK_READ = 3'd0, PROGRAM_CODE = 3'd1, CODE_HIGH = 3'd2,
                           CODE_LOW = 3'd3, PROGRAM_LOCK = 3'd4, LOCK_HIGH = 3'd5,
                           LOCK_LOW = 3'd6, FINAL_READ = 3'd7;
    // phases within a step
    localparam logic [2:0] IDLE = 3'd0, READ_EN_LOW = 3'd1, READ_EN_HIGH = 3'd2,
                           VPP_UP = 3'd3, STROBE = 3'd4, GAP = 3'd5, VPP_DOWN = 3'd6;

    logic [2:0]         step, phase;
    logic [2:0]         fuse;        // fuse index of the strobe or gap
    logic [TIMER_W-1:0] timer;       // cycles left in the phase
    logic [5:0]         code_held;   // the code being burnt, held from start on
    logic               start_last;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) start_last <= 1'b0;
        else        start_last <= start;
    wire start_rise = start & ~start_last;

    // fuses to blow in a programming step: the code's differences from 36, or FLOCK alone
    wire [6:0] to_blow = (step == PROGRAM_CODE) ? {1'b0, code_held ^ RESET_CODE} : 7'b1000000;

    // what each read step must find
    wire [5:0] expect_code = (step == BLANK_READ) ? RESET_CODE : code_held;
    wire       expect_lock = (step >= LOCK_HIGH);
    wire       read_good   = (fcode == expect_code) && (flock == expect_lock);

    // the margin of the read step that follows a step
    function automatic logic [1:0] step_mread_after(input logic [2:0] s);
        case (s + 3'd1)
            CODE_HIGH, LOCK_HIGH: step_mread_after = 2'b01;
            CODE_LOW, LOCK_LOW:   step_mread_after = 2'b10;
            default:              step_mread_after = 2'b00;
        endcase
    endfunction

    // the next fuse at or above an index that is to be blown; 7 when none is left
    function automatic logic [2:0] next_fuse(input logic [6:0] mask, input logic [2:0] from);
        next_fuse = 3'd7;
        for (int i = 6; i >= 0; i--)
            if (mask[i] && i >= from) next_fuse = 3'(i);
    endfunction

    wire [2:0] first_fuse = next_fuse(to_blow, 3'd0);
    wire [2:0] later_fuse = next_fuse(to_blow, fuse + 3'd1);
    wire [2:0] upcoming   = (phase == VPP_UP) ? first_fuse : later_fuse;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            step      <= BLANK_READ;
            phase     <= IDLE;
            fuse      <= 3'd0;
            timer     <= '0;
            code_held <= RESET_CODE;
            prog      <= 7'd0;
            en        <= 1'b0;
            mread     <= 2'b00;
            vpp_on    <= 1'b0;
            fsel      <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
            error     <= 1'b0;
        end else if (phase == IDLE) begin
            if (start_rise) begin
                done  <= 1'b0;
                fsel  <= 1'b0;
                error <= 1'b0;
                if (!code_valid) begin
                    // no finished search: nothing is strobed
                    done  <= 1'b1;
                    error <= 1'b1;
                end else begin
                    code_held <= code;
                    busy      <= 1'b1;
                    step      <= BLANK_READ;
                    phase     <= READ_EN_LOW;
                    en        <= 1'b0;
                    mread     <= 2'b00;
                    timer     <= cycles(EN_LOW_US);
                end
            end
        end else if (timer != '0) begin
            timer <= timer - 1'b1;
        end else begin
            case (phase)
                READ_EN_LOW: begin
                    en    <= 1'b1;
                    phase <= READ_EN_HIGH;
                    timer <= cycles(READ_WAIT_US);
                end
                READ_EN_HIGH:
                    if (!read_good) begin
                        phase <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        error <= 1'b1;
                        mread <= 2'b00;
                    end else if (step == FINAL_READ) begin
                        phase <= IDLE;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        fsel  <= 1'b1;
                    end else if (step == BLANK_READ || step == CODE_LOW) begin
                        step   <= step + 1'b1;
                        phase  <= VPP_UP;
                        en     <= 1'b0;
                        mread  <= 2'b00;
                        vpp_on <= 1'b1;
                        timer  <= cycles(VPP_SETTLE_US);
                    end else begin
                        step  <= step + 1'b1;
                        phase <= READ_EN_LOW;
                        en    <= 1'b0;
                        mread <= step_mread_after(step);
                        timer <= cycles(EN_LOW_US);
                    end
                VPP_UP, GAP:
                    if (upcoming == 3'd7) begin
                        vpp_on <= 1'b0;
                        phase  <= VPP_DOWN;
                        timer  <= cycles(VPP_SETTLE_US);
                    end else begin
                        fuse  <= upcoming;
                        prog  <= 7'd1 << upcoming;
                        phase <= STROBE;
                        timer <= cycles(STROBE_US);
                    end
                STROBE: begin
                    prog  <= 7'd0;
                    phase <= GAP;
                    timer <= cycles(STROBE_GAP_US);
                end
                VPP_DOWN: begin
                    step  <= step + 1'b1;
                    phase <= READ_EN_LOW;
                    mread <= step_mread_after(step);
                    timer <= cycles(EN_LOW_US);
                end
                default: phase <= IDLE;
            endcase
        end

endmodule
