.subckt comparator inp inn refp1 refn1 refp2 refn2 sample early strobe q qb done vdda vddd vss

* SWITCH TIMING
* The bottom plates move to the rails only after both halves of every sampling gate are off,
* and the sampling gates close again only after the bottoms are released. In stage 1 the inputs
* are the held nodes behind the master switch, and any overlap would pull that sample to a rail.
XMSBN sample_b sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one nor input
XMSBP sample_b sample vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice nmos for equal edges
XMTA1 track sample_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor, drives six nmos gates
XMTA2 track ready vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ nor
XMTA3 trackm sample_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 $ series pair, four times nmos
XMTA4 track ready trackm vddd sg13_lv_pmos w=4u l=0.13u ng=2 $ series pair, four times nmos
XMTBN track_b track vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives six pmos gates
XMTBP track_b track vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice nmos for equal edges
XMLF1 lift sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nor, one inverter and four small gates
XMLF2 lift track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nor
XMLF3 liftm sample vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ series pair, four times nmos
XMLF4 lift track liftm vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ series pair, four times nmos
XMLBN lift_b lift vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives two lift gates
XMLBP lift_b lift vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice nmos for equal edges
XMRDN ready lift_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, its delay covers the lift settling
XMRDP ready lift_b vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum, its delay covers the lift settling
XCWTR track vss cparasitic c=2f
XCWTB track_b vss cparasitic c=2f
XCWLF lift vss cparasitic c=2f
XCWLB lift_b vss cparasitic c=2f

* INPUT SAMPLING
XMIPN inp track botp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 30 fF tracks in under 0.2 ns
XMIPP inp track_b botp vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ covers the 0.8 V end
XMINN inn track botn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same as p side
XMINP inn track_b botn vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ same as p side
XMILP botp lift_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ full gate drive, 25 fF in 30 ps
XMILN botn lift_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ same as p side

* REFERENCE SAMPLING
* Each pair is crossed (refn to the p top, refp to the n top), so moving both bottoms of a pair
* to one rail subtracts a quarter of its reference difference from the input. Pair 1 goes to vss
* and pair 2 to vdda, which sets the common-mode lift of the tops (see the top-plate reset).
XMR1PN refn1 track br1p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 6 fF load only
XMR1PP refn1 track_b br1p vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 6 fF load only
XMR1NN refp1 track br1n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 6 fF load only
XMR1NP refp1 track_b br1n vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 6 fF load only
XMR2PN refn2 track br2p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 6 fF load only
XMR2PP refn2 track_b br2p vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 6 fF load only
XMR2NN refp2 track br2n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 6 fF load only
XMR2NP refp2 track_b br2n vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 6 fF load only
XMR1DP br1p lift vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 6 fF in 20 ps
XMR1DN br1n lift vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 6 fF in 20 ps
XMR2LP br2p lift_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 $ 6 fF in 25 ps
XMR2LN br2n lift_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 $ 6 fF in 25 ps

* COUPLING CAPACITORS
XCIP1 topp botp cap_cmim w=2u l=2u $ unit, 6.3 fF
XCIP2 topp botp cap_cmim w=2u l=2u $ unit
XCIP3 topp botp cap_cmim w=2u l=2u $ unit
XCIP4 topp botp cap_cmim w=2u l=2u $ unit
XCIN1 topn botn cap_cmim w=2u l=2u $ unit
XCIN2 topn botn cap_cmim w=2u l=2u $ unit
XCIN3 topn botn cap_cmim w=2u l=2u $ unit
XCIN4 topn botn cap_cmim w=2u l=2u $ unit
XCR1P topp br1p cap_cmim w=2u l=2u $ one unit against four sets the quarter
XCR1N topn br1n cap_cmim w=2u l=2u $ one unit against four sets the quarter
XCR2P topp br2p cap_cmim w=2u l=2u $ one unit against four sets the quarter
XCR2N topn br2n cap_cmim w=2u l=2u $ one unit against four sets the quarter

* TOP-PLATE RESET
* The tops are reset to vss and rise by about 0.4 V when the bottoms move. That common level,
* plus the kick of the tail, puts the PMOS input pair near moderate inversion with no bias line
* and no static current. Tops left at vss gave the pair 0.7 V of overdrive and twice the offset.
XMTRP topp early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small to keep injection low
XMTRN topn early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small to keep injection low
XMTIP topp idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds the top in power-down, off in use
XMTIN topn idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds the top in power-down, off in use
XCWTP topp vss cparasitic c=1f
XCWTN topn vss cparasitic c=1f

* STROBE GATE
* Evaluation waits for the lift as well as for strobe. The non-overlap is only about 0.35 ns,
* and a StrongARM started on a half-settled input has a large threshold error.
XMCK1 strobe_b strobe ckm vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series pair, fast falling edge
XMCK2 ckm ready vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ series pair, fast falling edge
XMCK3 strobe_b strobe vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ resets within the low phase
XMCK4 strobe_b ready vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ resets within the low phase
XCWCK strobe_b vss cparasitic c=2f

* STRONGARM
XMTAIL tail strobe_b vdda vdda sg13_lv_pmos w=6u l=0.13u ng=3 $ sets the decision time at ss_hot
XM1 sidep topp tail vdda sg13_lv_pmos w=6u l=0.25u ng=2 $ 1.5 um2 for offset, gate cap still under a third of the top
XM2 siden topn tail vdda sg13_lv_pmos w=6u l=0.25u ng=2 $ 1.5 um2 for offset, gate cap still under a third of the top
XM3 outp outn sidep vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ cross pair, fast
XM4 outn outp siden vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ cross pair, fast
XM5 outp outn vss vss sg13_lv_nmos w=2u l=0.2u ng=1 $ longer for offset
XM6 outn outp vss vss sg13_lv_nmos w=2u l=0.2u ng=1 $ longer for offset
XMRSP sidep strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ resets within the low phase
XMRSN siden strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ resets within the low phase
XMROP outp strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ resets within the low phase
XMRON outn strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ resets within the low phase
XCWOP outp vss cparasitic c=1f
XCWON outn vss cparasitic c=1f

* IDLE DETECTOR
* In power-down every phase stays low, and the latch would keep what the supply ramp left it,
* possibly its metastable point with a crowbar current. This slow NOR of sample and strobe
* clears q a few ns into power-down and stays near vss through the non-overlap. It also holds
* the tops at vss in power-down, without which the operating point failed at ss_cold.
XMIDN1 idle sample vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ discharges at every phase
XMIDN2 idle strobe vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ discharges at every phase
XMIDP1 idlem sample vddd vddd sg13_lv_pmos w=0.15u l=2u ng=1 $ long and narrow, rises in about 3 ns
XMIDP2 idle strobe idlem vddd sg13_lv_pmos w=0.15u l=2u ng=1 $ long and narrow, rises in about 3 ns
XCWID idle vss cparasitic c=1f

* SR LATCH
* The latch drives the outputs directly, which saves two gates on the decision path. The
* StrongARM outputs see only these inverters, which load both sides alike whatever the latch
* holds, so the stored decision leaves no hysteresis. Their trip point is set high to keep
* the common rise of both outputs before regeneration from reaching the latch.
XMLSN setn outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak pull-down raises the trip point
XMLSP setn outp vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ strong pull-up raises the trip point
XMLRN resetn outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ same as set side
XMLRP resetn outn vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ same as set side
XMLCL q idle vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ overpowers the nand pmos once, then no current
XMLQ1 q setn qm vss sg13_lv_nmos w=2u l=0.13u ng=1 $ nand, series pair, drives the output load
XMLQ2 qm qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ nand, series pair
XMLQ3 q setn vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ nand, drives the output load
XMLQ4 q qb vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ nand
XMLB1 qb resetn qbm vss sg13_lv_nmos w=2u l=0.13u ng=1 $ nand, series pair, drives the output load
XMLB2 qbm q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ nand, series pair
XMLB3 qb resetn vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ nand, drives the output load
XMLB4 qb q vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ nand
XCWQ q vss cparasitic c=2f
XCWQB qb vss cparasitic c=2f

* DECISION DONE
* The XOR of the two latch inputs is high only once one side has regenerated. Both inputs fall
* together for a moment if the common rise of the StrongARM outputs crosses their trip point,
* and a NAND would then flag a decision that has not been made. Two inverters delay done until
* qb, which follows q through the second NAND, has settled.
XMDSN setn_bar setn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDSP setn_bar setn vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDRN resetn_bar resetn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDRP resetn_bar resetn vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMXN1 decided setn xorm1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ aoi22, series pairs widened to match
XMXN2 xorm1 resetn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMXN3 decided setn_bar xorm2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMXN4 xorm2 resetn_bar vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMXP1 xorp setn vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMXP2 xorp resetn vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMXP3 decided setn_bar xorp vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMXP4 decided resetn_bar xorp vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMDD1N decided_bar decided vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ long, so done trails qb by about 100 ps
XMDD1P decided_bar decided vddd vddd sg13_lv_pmos w=0.6u l=0.5u ng=1
XMDD2N done decided_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the dac enable of its stage
XMDD2P done decided_bar vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XCWDN done vss cparasitic c=2f

.ends comparator
