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

* tail switch (3 um for a decision under 4 ns at ss, 0 C)
XTAIL TAIL TG VDD VDD sg13_lv_pmos w=3u l=0.13u  $ decision under 4 ns at ss, 0 C

* input pair
* PMOS, because it matches better (2.2 against 3.9 mV um), so a third of the
* NMOS area gives the same offset with less kick and channel charge. At ss
* and 0 C its 0.56 V of gate drive (1.08 V less 0.52 V) still decides in
* under 4 ns. 9.6 um2 each gives 1 mV of pair offset, four fingers keep PS
* and PR small.
XINS PS SIG TAIL VDD sg13_lv_pmos w=8u l=1.2u ng=4  $ 9.6 um2 for about 1 mV of pair offset
XINR PR REF TAIL VDD sg13_lv_pmos w=8u l=1.2u ng=4  $ as XINS

* cross-coupled PMOS
* (L = 0.3 um for matching; at 4 um wide the fast corner drew 0.5 uA more)
XLPS OS OR PS VDD sg13_lv_pmos w=2u l=0.3u  $ L 0.3 um for matching, 2 um keeps the fast corner current down
XLPR OR OS PR VDD sg13_lv_pmos w=2u l=0.3u  $ as XLPS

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
* 73 um square, 8 pF typical. The reference comes from 5 kOhm, so the node
* never settles within a cycle (tau = 40 ns). It rides at a periodic steady
* state whose mean equals the source. The cap is sized for the threshold
* shift that the input-pair kick leaves at the sampling instant, 0.85 mV at
* tt with 4 pF and within 0.55 mV at tt, slow and fast with 8 pF.
XCREF REF VSS cap_cmim w=73u l=73u  $ 8 pF, kick shift under 0.6 mV

* estimated wire loads
XWREF REF VSS cparasitic c=5f
XWPS PS VSS cparasitic c=1f
XWPR PR VSS cparasitic c=1f
XWOS OS VSS cparasitic c=2f
XWOR OR VSS cparasitic c=2f
XWTG TG VSS cparasitic c=1f
XWHI HI VSS cparasitic c=2f
XWLO LO VSS cparasitic c=2f

.ends window_comparator
