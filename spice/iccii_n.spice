.subckt iccii_n Y X XS Z VG IB EN VDD VSS
* local references from the 100 nA bias sink
XMPB IB IB VDD VDD sg13_lv_pmos w=1u l=6u  $ diode at the 100 nA sink
* pmos unit 1/6 at 100 nA
XMPN NB IB VDD VDD sg13_lv_pmos w=1u l=6u  $ copy of the sink into the nmos reference

* nmos mirrors are stacked-diode cascodes: this nmos loses about 4% a 0.1 V of vds even at long l
XMNBC NB NB NBS VSS sg13_lv_nmos w=1u l=6u  $ top diode of the stacked cascode
XMNB NBS NBS VSS VSS sg13_lv_nmos w=1u l=6u  $ bottom diode, same unit as every nmos mirror

* pmos cascode bias: 13x the density of the cascodes, so the output pair keeps about 0.15 V
XMPV VCP VCP VDD VDD sg13_lv_pmos w=0.3u l=24u  $ dense diode: the cascodes sit about 0.2 V below VDD
XMNV VCP NBS VSS VSS sg13_lv_nmos w=0.5u l=6u  $ half a unit, 50 nA

* dda tails, one per input device so the degeneration carries no dc
* unit size, so that the load mirror carries the output device's density; a tail mismatch reaches X times the degeneration
XMT1 SA1 NBS VSS VSS sg13_lv_nmos w=1u l=6u  $ 100 nA
XMT2 SA2 NBS VSS VSS sg13_lv_nmos w=1u l=6u  $ 100 nA
XMT3 SB1 NBS VSS VSS sg13_lv_nmos w=1u l=6u  $ 100 nA
XMT4 SB2 NBS VSS VSS sg13_lv_nmos w=1u l=6u  $ 100 nA

* dda: y against vg, x against vg; x is sensed at XS, tied to X at the load
XMA1 D Y SA1 VSS sg13_lv_nmos w=2u l=2u  $ weak inversion, 4 um2
XMA2 O VG SA2 VSS sg13_lv_nmos w=2u l=2u  $ as XMA1
XMB1 D XS SB1 VSS sg13_lv_nmos w=2u l=2u  $ as XMA1
XMB2 O VG SB2 VSS sg13_lv_nmos w=2u l=2u  $ as XMA1
* l=2u: low vth leaves the tails 0.15 V at ss_cold with x at its low peak
XRA SA1 SA2 VSS rhigh w=0.5u l=180u b=1  $ 1 Mohm
XRB SB1 SB2 VSS rhigh w=0.5u l=180u b=1  $ 1 Mohm
* 1 Mohm degeneration: linear range about +-170 mV at 100 nA a side

* mirror load: one finger of the output device at a third of its current, so D and O sit together; its mismatch is divided by the degenerated gm
XML1 D D VDD VDD sg13_lv_pmos w=0.9u l=4.5u  $ 200 nA
XML2 O D VDD VDD sg13_lv_pmos w=0.9u l=4.5u  $ as XML1
XCO O CZ cap_cmim w=10.5u l=10.5u  $ dominant pole at O
* 165 fF with the output devices' gates sets the X loop crossing near 1 MHz
XRZ CZ VDD VSS rhigh w=0.5u l=128.4u b=1  $ about 830 kohm: zero near 1.2 MHz against the X node's pole, which falls to the crossing with R1's 0.6 Mohm at code 0 and CC3's Z devices on N1: 47.9 deg at ff_hot

* class-a output at x, cascoded so that the copy sees the same vds
XMO XO O VDD VDD sg13_lv_pmos w=2.7u l=4.5u ng=3  $ 600 nA, three fingers of 0.9/4.5
* 12 um2: its mismatch with the copy is the Z offset; its gate is most of O's capacitance
XMOC X VCP XO VDD sg13_lv_pmos w=6u l=3u ng=3  $ wide: 0.2 V of headroom at X
XMXC X NB XN VSS sg13_lv_nmos w=6u l=6u ng=6  $ cascode of the X sink
XMX XN NBS VSS VSS sg13_lv_nmos w=6u l=6u ng=6  $ 600 nA, six units

* copy, mirrored once more so Iz = -Ix
XMC CO O VDD VDD sg13_lv_pmos w=2.7u l=4.5u ng=3  $ as XMO
XMCC2 C VCP CO VDD sg13_lv_pmos w=6u l=3u ng=3  $ as XMOC
XMCC C C CS VSS sg13_lv_nmos w=6u l=6u ng=6  $ top diode of the copy mirror
XMCM CS CS VSS VSS sg13_lv_nmos w=6u l=6u ng=6  $ bottom diode of the copy mirror
XMZM ZS CS VSS VSS sg13_lv_nmos w=6u l=6u ng=6  $ as XMCM
XMZC Z C ZS VSS sg13_lv_nmos w=6u l=6u ng=6  $ as XMCC
XMPZ Z IB VDD VDD sg13_lv_pmos w=6u l=6u ng=6  $ 600 nA, six units of XMPB
* disabled: O to vdd, so the output and copy devices are off and O, which no other pin sets, is defined
XMSO O EN VDD VDD sg13_lv_pmos w=0.3u l=2u  $ off: narrow, long: little leakage into O at ff_hot
.ends iccii_n
