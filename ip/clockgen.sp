.subckt clockgen clk pd p1 p1e p2 p2e p1a p1b vddd vss

* CLOCK INPUT
XMIN1 ckb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMIP1 ckb clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ light load on the clock pin
XMIN2 ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMIP2 ck ckb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1

* RELEASE LATCHES
* Phase 1 is enabled only once clk has been low with pd low, and phase 2 only once clk has been high,
* so the first phase after a release is a whole one.
XMSN1A s1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic, not timing critical
XMSN1B s1 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSP1A s1x pd vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMSP1B s1 ck s1x vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMEN1A en1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEN1B en1 en1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEP1A en1x pd vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMEP1B en1 en1b en1x vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMFN1A en1b s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFN1B en1b en1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFP1A en1y s1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMFP1B en1b en1 en1y vddd sg13_lv_pmos w=1u l=0.13u ng=1

XMSN2A s2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSN2B s2 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSP2A s2x pd vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMSP2B s2 ckb s2x vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMEN2A en2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEN2B en2 en2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEP2A en2x pd vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMEP2B en2 en2b en2x vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMFN2A en2b s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFN2B en2b en2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFP2A en2y s2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMFP2B en2b en2 en2y vddd sg13_lv_pmos w=1u l=0.13u ng=1

* PHASE 1 GATE
XMG1NA g1 ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMG1NB g1 en1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMG1NC g1 f2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMG1PA g1x ckb vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 $ three in series
XMG1PB g1y en1b g1x vddd sg13_lv_pmos w=4u l=0.13u ng=2
XMG1PC g1 f2 g1y vddd sg13_lv_pmos w=4u l=0.13u ng=2

* PHASE 2 GATE
XMG2NA g2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMG2NB g2 en2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMG2NC g2 f1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMG2PA g2x ck vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 $ three in series
XMG2PB g2y en2b g2x vddd sg13_lv_pmos w=4u l=0.13u ng=2
XMG2PC g2 f1 g2y vddd sg13_lv_pmos w=4u l=0.13u ng=2

* NON-OVERLAP FEEDBACK
XMF1N1 f1b p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two small stages set the 0.4 ns gap
XMF1P1 f1b p1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMF1N2 f1 f1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF1P2 f1 f1b vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMF2N1 f2b p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF2P1 f2b p2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMF2N2 f2 f2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF2P2 f2 f2b vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1

* EARLY PHASE 1
XME1N1 e1b g1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XME1P1 e1b g1 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1
XME1N2 p1e e1b vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ 200 fF in about 100 ps
XME1P2 p1e e1b vddd vddd sg13_lv_pmos w=14u l=0.13u ng=7

* EARLY PHASE 2
XME2N1 e2b g2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XME2P1 e2b g2 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1
XME2N2 p2e e2b vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ 200 fF in about 100 ps
XME2P2 p2e e2b vddd vddd sg13_lv_pmos w=14u l=0.13u ng=7

* FALL DELAY 1
* Long-channel inverters set the lead of p1e over p1. Phase 2 gets a longer L because its gate falls faster.
XMD1N1 d1a g1 vss vss sg13_lv_nmos w=0.3u l=0.23u ng=1
XMD1P1 d1a g1 vddd vddd sg13_lv_pmos w=0.6u l=0.23u ng=1
XMD1N2 d1b d1a vss vss sg13_lv_nmos w=0.3u l=0.23u ng=1
XMD1P2 d1b d1a vddd vddd sg13_lv_pmos w=0.6u l=0.23u ng=1
XMD1N3 d1c d1b vss vss sg13_lv_nmos w=0.3u l=0.23u ng=1
XMD1P3 d1c d1b vddd vddd sg13_lv_pmos w=0.6u l=0.23u ng=1
XMD1N4 d1d d1c vss vss sg13_lv_nmos w=0.3u l=0.23u ng=1
XMD1P4 d1d d1c vddd vddd sg13_lv_pmos w=0.6u l=0.23u ng=1
XMD1N5 d1e d1d vss vss sg13_lv_nmos w=0.3u l=0.23u ng=1 $ four more stages let the stage-1 master switch open first
XMD1P5 d1e d1d vddd vddd sg13_lv_pmos w=0.6u l=0.23u ng=1
XMD1N6 d1f d1e vss vss sg13_lv_nmos w=0.3u l=0.23u ng=1
XMD1P6 d1f d1e vddd vddd sg13_lv_pmos w=0.6u l=0.23u ng=1
XMD1N7 d1g d1f vss vss sg13_lv_nmos w=0.3u l=0.23u ng=1
XMD1P7 d1g d1f vddd vddd sg13_lv_pmos w=0.6u l=0.23u ng=1
XMD1N8 d1 d1g vss vss sg13_lv_nmos w=0.3u l=0.23u ng=1
XMD1P8 d1 d1g vddd vddd sg13_lv_pmos w=0.6u l=0.23u ng=1

* FALL DELAY 2
XMD2N1 d2a g2 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
XMD2P1 d2a g2 vddd vddd sg13_lv_pmos w=0.6u l=0.26u ng=1
XMD2N2 d2b d2a vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
XMD2P2 d2b d2a vddd vddd sg13_lv_pmos w=0.6u l=0.26u ng=1
XMD2N3 d2c d2b vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
XMD2P3 d2c d2b vddd vddd sg13_lv_pmos w=0.6u l=0.26u ng=1
XMD2N4 d2d d2c vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
XMD2P4 d2d d2c vddd vddd sg13_lv_pmos w=0.6u l=0.26u ng=1
XMD2N5 d2e d2d vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 $ four more stages let the stage-1 master switch open first
XMD2P5 d2e d2d vddd vddd sg13_lv_pmos w=0.6u l=0.26u ng=1
XMD2N6 d2f d2e vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
XMD2P6 d2f d2e vddd vddd sg13_lv_pmos w=0.6u l=0.26u ng=1
XMD2N7 d2g d2f vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
XMD2P7 d2g d2f vddd vddd sg13_lv_pmos w=0.6u l=0.26u ng=1
XMD2N8 d2 d2g vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
XMD2P8 d2 d2g vddd vddd sg13_lv_pmos w=0.6u l=0.26u ng=1

* LATE PHASE 1
XML1NA l1b g1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ drives p1, p1a and p1b output stages
XML1NB l1b d1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XML1PA l1x d1 vddd vddd sg13_lv_pmos w=12u l=0.13u ng=6
XML1PB l1b g1 l1x vddd sg13_lv_pmos w=12u l=0.13u ng=6
XMP1N p1 l1b vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ 200 fF in about 100 ps
XMP1P p1 l1b vddd vddd sg13_lv_pmos w=14u l=0.13u ng=7

* LATE PHASE 2
XML2NA l2b g2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ drives the p2 output stage
XML2NB l2b d2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XML2PA l2x d2 vddd vddd sg13_lv_pmos w=12u l=0.13u ng=6
XML2PB l2b g2 l2x vddd sg13_lv_pmos w=12u l=0.13u ng=6
XMP2N p2 l2b vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ 200 fF in about 100 ps
XMP2P p2 l2b vddd vddd sg13_lv_pmos w=14u l=0.13u ng=7

* HALF-RATE PHASES
XMPAN1 p1a l1b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ 100 fF with the edges of p1
XMPAN2 p1a ab vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMPAP1 p1ax ab vddd vddd sg13_lv_pmos w=12u l=0.13u ng=6
XMPAP2 p1a l1b p1ax vddd sg13_lv_pmos w=12u l=0.13u ng=6
XMPBN1 p1b l1b vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMPBN2 p1b a vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMPBP1 p1bx a vddd vddd sg13_lv_pmos w=12u l=0.13u ng=6
XMPBP2 p1b l1b p1bx vddd sg13_lv_pmos w=12u l=0.13u ng=6

* TOGGLE LATCH B
* Latch B follows a during p1 and latch A takes the inverse during p2, so a changes only while p1 is low.
XMBN1 xbn a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBN2 xb p1 xbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBP1 xbp a vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBP2 xb l1b xbp vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBN3 b xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBN4 b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBP3 bx pd vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMBP4 b xb bx vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMBN5 xbk b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak keeper
XMBN6 xb l1b xbk vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMBP5 xbq b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMBP6 xb p1 xbq vddd sg13_lv_pmos w=0.3u l=0.13u ng=1

* TOGGLE LATCH A
* Its reset waits for p1 to fall, because clearing a while p1 is high would put a runt on p1b.
XMRN1 pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRP1 pdb pd vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMRN2 reseta pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRN3 reseta p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRP2 resetx pdb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMRP3 reseta p1 resetx vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMAN1 xan xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMAN2 xa p2 xan vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMAP1 xap xb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMAP2 xa l2b xap vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMAN3 a xa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMAN4 a reseta vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMAP3 ax reseta vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMAP4 a xa ax vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMAN5 xak a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak keeper
XMAN6 xa l2b xak vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMAP5 xaq a vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMAP6 xa p2 xaq vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMAN7 ab a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMAP7 ab a vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1

* WIRE LOADS
XCW1 ck vss cparasitic c=2f
XCW2 ckb vss cparasitic c=2f
XCW3 g1 vss cparasitic c=2f
XCW4 g2 vss cparasitic c=2f
XCW5 l1b vss cparasitic c=3f
XCW6 l2b vss cparasitic c=3f
XCW7 e1b vss cparasitic c=2f
XCW8 e2b vss cparasitic c=2f
XCW9 f1 vss cparasitic c=1f
XCW10 f2 vss cparasitic c=1f
XCW11 a vss cparasitic c=1f
XCW12 ab vss cparasitic c=1f
XCW13 p1 vss cparasitic c=5f
XCW14 p2 vss cparasitic c=5f
XCW15 p1e vss cparasitic c=5f
XCW16 p2e vss cparasitic c=5f
XCW17 p1a vss cparasitic c=5f
XCW18 p1b vss cparasitic c=5f
.ends clockgen
