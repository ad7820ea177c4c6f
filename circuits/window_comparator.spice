* Window comparator: PMOS-input StrongARM latch, NAND SR latch, decoupled REF input

.subckt window_comparator SIG REF CLK HI LO VDD VSS

* reset clock (drives the two output resets only)
XCKP CLKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ two 0.3 um reset gates of load
XCKN CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum

* tail gate TG = NAND3(CLK, OSB, ORB)
* We switch the tail off as soon as either output has resolved, so the input
* pair stops filling its channel. This halves the REF kick and saves 0.6 uA.
* CLK sits next to TG in the 0.6 um stack so the tail turns on fastest.
XTGP1 TG CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ small, its only load is the tail gate
XTGP2 TG OSB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ as XTGP1
XTGP3 TG ORB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ as XTGP1
XTGN1 TG CLK TG1 VSS sg13_lv_nmos w=0.6u l=0.13u  $ three in series, so wider than the PMOS
XTGN2 TG1 OSB TG2 VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XTGN1
XTGN3 TG2 ORB VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ as XTGN1

* tail switch
* With the wider input pair a 2 um switch still decides in about 3.1 ns at
* ss, 0 C, and it holds the pair's current back at the fast corner.
XTAIL TAIL TG VDD VDD sg13_lv_pmos w=2u l=0.13u  $ decision under 4 ns at ss, 0 C, least current at ff

* input pair
* PMOS, because it matches better (2.2 against 3.9 mV um), so a third of the
* NMOS area gives the same offset with less kick and channel charge. At ss
* and 0 C its 0.56 V of gate drive (1.08 V less 0.52 V) still decides in
* under 4 ns. 19.2 um2 each gives 0.7 mV of pair offset. The extra width
* rather than length also raises gm/Id, which divides down the latch's own
* mismatch. Eight fingers keep PS and PR small.
XINS PS SIG TAIL VDD sg13_lv_pmos w=16u l=1.2u ng=8  $ 19.2 um2, 0.7 mV of pair offset, gm/Id against the latch's mismatch
XINR PR REF TAIL VDD sg13_lv_pmos w=16u l=1.2u ng=8  $ as XINS

* cross-coupled PMOS
* At ff this pair set as much offset as the input pair, through its
* threshold and its length (short-channel roll-off). Wide and short, it acts
* as a switch and leaves the current split to the input pair. A longer or
* narrower pair (2 um by 0.6 um) shifted the offset onto the NMOS latch and
* grew it.
XLPS OS OR PS VDD sg13_lv_pmos w=4u l=0.3u  $ strong switch, so the input pair sets the split
XLPR OR OS PR VDD sg13_lv_pmos w=4u l=0.3u  $ as XLPS

* cross-coupled NMOS (1 um2, larger ones pass 4 ns at ss for no offset gain)
XLNS OS OR VSS VSS sg13_lv_nmos w=1u l=1u  $ 1 um2, larger misses 4 ns at ss
XLNR OR OS VSS VSS sg13_lv_nmos w=1u l=1u  $ as XLNS

* output reset while CLK is low
* PS and PR get no reset of their own. They discharge through the
* cross-coupled PMOS to about one threshold, which takes out part of that
* pair's mismatch and saves their full swing every cycle.
XRSS OS CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum, the reset phase lasts 10 ns
XRSR OR CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as XRSS

* output inverters
* The losing output rises to about one NMOS threshold before it is pulled
* back, so the inverters are skewed high (weak NMOS) to avoid a false set.
* Small, because their crowbar current was 2.8 uA at fast with 1 um PMOS.
XIVSP OSB OS VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ skewed high against a false set
XIVSN OSB OS VSS VSS sg13_lv_nmos w=0.3u l=0.3u  $ weak, long NMOS for the skew
XIVRP ORB OR VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ as XIVSP
XIVRN ORB OR VSS VSS sg13_lv_nmos w=0.3u l=0.3u  $ as XIVSN

* NAND SR latch, HI = NAND(ORB, LO), LO = NAND(OSB, HI)
* (0.5 um for one buffer load, set inputs on the upper NMOS in both halves)
XSHP1 HI ORB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ one buffer input of load
XSHP2 HI LO VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ as XSHP1
XSHN1 HI ORB SH VSS sg13_lv_nmos w=0.5u l=0.13u  $ set input on the upper NMOS
XSHN2 SH LO VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ as XSHN1
XSLP1 LO OSB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ as XSHP1
XSLP2 LO HI VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ as XSHP1
XSLN1 LO OSB SL VSS sg13_lv_nmos w=0.5u l=0.13u  $ as XSHN1
XSLN2 SL HI VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ as XSHN1

* REF decoupling
* The reference comes from 5 kOhm, so the node never settles within a cycle.
* It rides at a periodic steady state whose mean equals the source, and what
* counts is the threshold shift that the input-pair kick leaves at the
* sampling instant. With the 9.6 um2 pair, 8 pF of MIM held it within
* 0.55 mV at every corner. The 19.2 um2 pair moves twice the channel charge,
* so we add an NMOS gate capacitor, meant to sit under the MIM. With it the
* shift is 0.27 mV at tt and 0.82 mV at ff.
XCREF REF VSS cap_cmim w=73u l=73u  $ 8 pF, 73 um square
XMREF VSS REF VSS VSS sg13_lv_nmos w=5u l=2u m=160  $ 1600 um2 of gate against the kick of the wider pair

* At ff, 70 C the mean of REF sits 0.19 mV below its source, from gate
* leakage through the 5 kOhm source (0.001 mV with the MIM alone).

* estimated wire loads
XWREF REF VSS cparasitic c=5f  $ REF runs from the MIM plate to the input gate
XWPS PS VSS cparasitic c=1f  $ short node between the input pair and its latch PMOS
XWPR PR VSS cparasitic c=1f  $ as XWPS
XWOS OS VSS cparasitic c=2f  $ latch output, crosses to the other half and its inverter
XWOR OR VSS cparasitic c=2f  $ as XWOS
XWTG TG VSS cparasitic c=1f  $ tail-gate node, local to the tail
XWHI HI VSS cparasitic c=2f  $ set-reset output, to the counter's input buffer
XWLO LO VSS cparasitic c=2f  $ as XWHI

.ends window_comparator
