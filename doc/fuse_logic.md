# Fuse programming logic

The digital block, `rtl/bacora_logic.sv`, joins the trim search (`rtl/trim_search.sv`) and the fuse
programming sequence (`rtl/fuse_prog.sv`) on one 1 MHz reference clock, clk_ref. The search finds the
code nearest 100 kHz on the TRIM pins; the sequence burns it into the macro's one-time-programmable
store (VPP, PROG0..6, FSEL, MREAD0..1, FCODE0..5, FLOCK) and reads it back at both margins.

## Ports of bacora_logic

| port | dir | function |
|---|---|---|
| clk_ref | in | 1 MHz reference |
| rst_n | in | asynchronous reset, released in step with clk_ref |
| start | in | rising edge: a trim search |
| osc_clk | in | the macro's CLK, sampled through a two-flop synchroniser |
| burn | in | rising edge: burn the finished search's code (an error without one) |
| enable | in | the macro's EN when no sequence runs |
| fcode[5:0], flock | in | the store's outputs |
| trim[5:0] | out | the search's code, to TRIM0..5 (36 from reset) |
| search_done, count[11:0] | out | the search's end and its last window's count |
| en | out | the macro's EN: the sequence's while it runs, else enable, one clk_ref cycle later |
| prog[6:0] | out | one-hot program strobes to PROG0..6 |
| mread[1:0] | out | the read reference, to MREAD1..0 |
| vpp_on | out | asks the tester for VPP |
| fsel | out | to FSEL: high after a sequence that ended without error |
| prog_busy, prog_done, prog_error | out | the sequence runs; it has ended; it ended on a read that differed |

## The sequence

On a rising edge of burn with a finished search (fuse_prog's start and code_valid):

1. blank read: FCODE must read 36 and FLOCK 0;
2. the code fuses: a 10 us strobe of each fuse to be blown, code XOR 100100b, lowest first;
3. read at the high margin (MREAD = 01), then the low margin (10): FCODE the code, FLOCK 0;
4. FLOCK: one 10 us strobe of PROG6;
5. read at 01, 10 and 00: FCODE the code, FLOCK 1; then done with fsel high.

A read that differs in any bit stops the sequence at once: prog_error and prog_done rise, nothing more
is strobed, FLOCK is never blown after a bad code, and fsel stays low.

Timing, at clk_ref = 1 MHz (parameters in whole microseconds, scaled by REF_HZ):

| step | time |
|---|---|
| each read | EN low 10 us with MREAD set, EN high, FCODE and FLOCK sampled 40 us later (the store's read takes at most 2 us) |
| each programming phase | EN low; vpp_on high, 20 us for VPP to settle, strobes of 10 us with 2 us between, vpp_on low 2 us after the last, then 20 us before EN rises |
| the whole sequence | 6 reads and 2 programming phases: about 0.46 ms with 6 code fuses |

Protocol for the tester: VPP must be open or at VSS whenever EN is high, since the macro pulls VPP to
VSS while EN is high and no PROG is asserted. The tester raises VPP (2.5 V +-5%) when vpp_on rises,
within 20 us, and removes it (open or VSS) when vpp_on falls, within 20 us; EN is low throughout.
FCODE and FLOCK are sampled without a synchroniser: they have been still for 38 us when sampled.

## The model's fuses

`model/bacora.va` carries the store as simple state, not as a circuit (the kit has no fuse model,
and the store's circuit is not modelled):

- a fuse's link heats while its PROG is high and VPP is above 2.2 V, and is blown after 8 us of it,
  so a 10 us strobe blows it and a 5 us one does not; its link is 100 ohm intact (the store's budget at
  wcs and 0 C) and 2 kohm blown (the store's assumption);
- at each rising EN a read window of about 0.35 us latches each link against the reference that
  MREAD selects (550, 1000 or 300 ohm); the latches hold until the next rising EN;
- FCODE is the code fuses' latches XOR 100100b, FLOCK the seventh's; FSEL puts FCODE on the banks;
- VPP draws VPP / (link + 80 ohm) through a strobed link, and is pulled to VSS through 100 ohm while
  EN is high and no PROG is asserted.

Its limits: no read current, no supply current of the store, no level shifters or isolation devices,
no mismatch or corners of the links, no partial blow (a link is blown or not), and no check that EN is
low while a strobe runs (the logic bench checks that from the logic's record). The states relax by
0.1% a second, so that the operating point is defined.
