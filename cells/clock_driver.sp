.subckt clock_driver vdd vss clk clk_th clk_latch clkb_latch clk_logic
* INPUT
XM1n ckb clk vss vss sg13_lv_nmos w=2u l=0.13u  ; 10 fF on the 50 ohm clock source
XM1p ckb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM2n ck ckb vss vss sg13_lv_nmos w=6u l=0.13u ng=2  ; fanout 3, drives the phase splitter and M3
XM2p ck ckb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XM3n ckn ck vss vss sg13_lv_nmos w=6u l=0.13u ng=2  ; drives the fast input of the sampling NOR
XM3p ckn ck vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4

* RETURN-TO-TRACK DELAY
XMd1n d1 ckn vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum, loaded by Md2 for delay
XMd1p d1 ckn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMd2n ckd d1 vss vss sg13_lv_nmos w=1u l=0.13u  ; drives only the slow NOR input
XMd2p ckd d1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* SAMPLING CLOCK
* clk_th = NOR(ckn, ckd). It falls as soon as ckn rises, which is the sampling
* edge, and rises only after the delayed ckd falls. This holds the return to
* track at least 60 ps behind the master latch closing, even at ff_hot.
XMtna clk_th ckn vss vss sg13_lv_nmos w=12u l=0.13u ng=4  ; 31 ps fall into the T/H gates at tt, 38 ps at ss_cold
XMtnb clk_th ckd vss vss sg13_lv_nmos w=1u l=0.13u  ; only holds the node, ckn has already pulled it down
XMtpa tp ckn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4  ; series pair, the rising edge is the late one anyway
XMtpb clk_th ckd tp vdd sg13_lv_pmos w=8u l=0.13u ng=4

* LATCH PHASES
* An inverter against a transmission gate gives both phases the same delay,
* and the small cross-coupled pair pulls their crossings together.
XMan la ck vss vss sg13_lv_nmos w=6u l=0.13u ng=2  ; fanout 3 into the final drivers
XMap la ck vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMgn ck vdd lb vss sg13_lv_nmos w=6u l=0.13u ng=2  ; sized with Man so both phases match within 15 ps
XMgp ck vss lb vdd sg13_lv_pmos w=12u l=0.13u ng=4
XMxan la lb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; weak, aligns without fighting the drivers
XMxap la lb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMxbn lb la vss vss sg13_lv_nmos w=0.5u l=0.13u
XMxbp lb la vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlan clk_latch la vss vss sg13_lv_nmos w=14u l=0.13u ng=8  ; seven slices of 42 fF each plus 60 fF of spine
XMlap clk_latch la vdd vdd sg13_lv_pmos w=28u l=0.13u ng=16
XMlbn clkb_latch lb vss vss sg13_lv_nmos w=40u l=0.13u ng=8  ; falls ahead of clk_latch rising, so both master switches conduct at the crossing
XMlbp clkb_latch lb vdd vdd sg13_lv_pmos w=28u l=0.13u ng=16

* LOGIC CLOCK
* The logic samples therm as the master starts on the next sample, so a slow decision has most
* of a cycle to arrive. clk_logic rises 110 to 190 ps after clk_latch, just after the slave
* reopens. The new decision reaches therm no sooner than about 430 ps after clk_latch, and that
* slow slave path is the flip-flops' hold margin.
XMg1n g1 clk_latch vss vss sg13_lv_nmos w=1u l=0.13u
XMg1p g1 clk_latch vdd vdd sg13_lv_pmos w=2u l=0.13u
XMg2n clk_logic g1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; wire and the clock pins of 16 flip-flops, about 100 fF
XMg2p clk_logic g1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends clock_driver
