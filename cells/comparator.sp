.subckt comparator vdd vss inp inn tp tn clk_latch clkb_latch cal_en vbp vbtrim trim0 trim1 trim2 trim3 trim4 out
* CALIBRATION MUX
* with cal_en high the preamplifier sees its own taps, vinp side on tp and vinn side on tn
XMie_p cal_enb cal_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMie_n cal_enb cal_en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMs1 inp cal_enb a vss sg13_lv_nmos w=2u l=0.13u  ; about 1 kohm into 40 fF of gate, 40 ps
XMc1 tp cal_en a vss sg13_lv_nmos w=2u l=0.13u
XMs2 inn cal_enb b vss sg13_lv_nmos w=2u l=0.13u
XMc2 tn cal_en b vss sg13_lv_nmos w=2u l=0.13u

* LOCAL BIAS
* Two reference units turned round in an NMOS mirror set the tails at 1 uA/um and L=0.5u, which
* saturates them 80 mV lower than vbp could. The latch and output tails sit on their own diode
* (vbs), so that their decision-dependent swing cannot reach the preamplifier and master tails.
XMbr nbr vbp vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2  ; 25 uA
XRbr nbr nbn vss rppd w=0.5u l=22.8u  ; 12 kohm keeps Mbr's Vsd near the reference device's
XMbn nbn nbn vss vss sg13_lv_nmos w=8u l=1.5u ng=2
XMbm vbl nbn vss vss sg13_lv_nmos w=8u l=1.5u ng=2
XMbd vbl vbl vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMbs vbs nbn vss vss sg13_lv_nmos w=8u l=1.5u ng=2
XMbe vbs vbs vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XCvbp vbp vdd cap_cmim w=10u l=10u  ; 150 fF a slice, the bias loop's load that the tails no longer give
XCvbl vbl vdd cap_cmim w=20u l=20u  ; 600 fF
XCvbs vbs vdd cap_cmim w=20u l=20u
XCnbn nbn vss cap_cmim w=20u l=20u

* PREAMPLIFIER
* pair a compares vinp with tp and pair b vinn with tn, so both are balanced at the threshold
* The sinks take half of the pair current from the loads, so the loads can be 1.75 kohm at the
* same common mode. The gain is 1.5 to 1.75 over the corners, where plain loads gave 1.1 to 1.4.
XMta ta vbl vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40  ; 200 uA
XMa1 pn a ta ta sg13_lv_pmos w=20u l=0.2u ng=4  ; 4 um2, the input load of the old slice
XMa2 po tp ta ta sg13_lv_pmos w=20u l=0.2u ng=4
XMtb tb vbl vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40
XMb1 po b tb tb sg13_lv_pmos w=20u l=0.2u ng=4
XMb2 pn tn tb tb sg13_lv_pmos w=20u l=0.2u ng=4
XMkp po nbn vss vss sg13_lv_nmos w=32u l=1.5u ng=8  ; 100 uA at 3 uA/um stays saturated down to 0.22 V
XMkn pn nbn vss vss sg13_lv_nmos w=32u l=1.5u ng=8
XRpo po vss vss rppd w=1u l=6.46u  ; 1.75 kohm, 0.27 V common mode
XRpn pn vss vss rppd w=1u l=6.46u
XMpr po clk_latch pn vss sg13_lv_nmos w=2u l=0.13u  ; shorts the outputs while the master regenerates, so a full-scale sample leaves no memory
Xtrim vdd vss vbtrim trim0 trim1 trim2 trim3 trim4 po pn trim_dac

* MASTER LATCH
* tracks while clk_latch is low and regenerates while it is high
XMtm tm vbl vdd vdd sg13_lv_pmos w=200u l=0.5u ng=40  ; 200 uA
XMkm1 tmi clk_latch tm tm sg13_lv_pmos w=16u l=0.13u ng=4
XMkm2 tmx clkb_latch tm tm sg13_lv_pmos w=16u l=0.13u ng=4
XMm1 qn po tmi tmi sg13_lv_pmos w=10u l=0.2u ng=2  ; small, so the cascode nodes and po and pn stay light
XMm2 qp pn tmi tmi sg13_lv_pmos w=10u l=0.2u ng=2
XMm3 mn mp tmx tmx sg13_lv_pmos w=10u l=0.13u ng=4  ; 10 uA/um, the densest pair that stays saturated at ss_cold
XMm4 mp mn tmx tmx sg13_lv_pmos w=10u l=0.13u ng=4  ; four fingers, drawn ABBA BAAB so that mp and mn see the tail alike
XRmp mp vss vss rppd w=1u l=7.42u  ; 2 kohm, 0.2 V common mode, 0.4 V latched swing
XRmn mn vss vss rppd w=1u l=7.42u

* MASTER ISOLATION
* The input pair reaches mp and mn through cascodes that open only while the master tracks. The
* preamplifier's swing after the return to track then stops at qn and qp, and the latched swing
* never reaches po and pn. At the start of every track phase, until rs falls, both the latch
* outputs and the cascode nodes are shorted, so no trace of the last decision is left.
XMq1 mn clk_latch qn qn sg13_lv_pmos w=8u l=0.13u ng=2  ; small, every fF of Cgd here couples the preamplifier into the master
XMq2 mp clk_latch qp qp sg13_lv_pmos w=8u l=0.13u ng=2
XMea mp clkb_latch ma vss sg13_lv_nmos w=1u l=0.13u  ; two mirrored series pairs, so release injects equally
XMeb ma rs mn vss sg13_lv_nmos w=1u l=0.13u
XMec mp rs mb vss sg13_lv_nmos w=1u l=0.13u
XMed mb clkb_latch mn vss sg13_lv_nmos w=1u l=0.13u
XMqa qp clkb_latch qa vss sg13_lv_nmos w=1u l=0.13u
XMqb qa rs qn vss sg13_lv_nmos w=1u l=0.13u
XMqc qp rs qb vss sg13_lv_nmos w=1u l=0.13u
XMqd qb clkb_latch qn vss sg13_lv_nmos w=1u l=0.13u

* LATCH TIMING
* dly and dlyb follow clk_latch and clkb_latch by about 105 ps at tt (80 to 170 ps over the
* corners). The slave opens only on them and closes at once on clk_latch. A large input has
* regenerated in the master by then; a small one has only started, and the slave completes it.
* rs follows dly, so the reset above lasts from clk_latch falling until rs falls (about 220 ps
* at tt, 175 to 300 ps over the corners).
XMd1n d1 clk_latch vss vss sg13_lv_nmos w=0.8u l=0.2u  ; sized for the drawn d1, e1, dly, dlyb and rs, which carry 10 to 22 fF of wire each
XMd1p d1 clk_latch vdd vdd sg13_lv_pmos w=3.2u l=0.2u
XMd2n dly d1 vss vss sg13_lv_nmos w=2u l=0.13u
XMd2p dly d1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XMe1n e1 clkb_latch vss vss sg13_lv_nmos w=0.8u l=0.2u
XMe1p e1 clkb_latch vdd vdd sg13_lv_pmos w=3.2u l=0.2u
XMe2n dlyb e1 vss vss sg13_lv_nmos w=2u l=0.13u
XMe2p dlyb e1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XMe3n rs dlyb vss vss sg13_lv_nmos w=2u l=0.13u
XMe3p rs dlyb vdd vdd sg13_lv_pmos w=4u l=0.13u

* SLAVE LATCH
* transparent while both clk_latch and dly are high, regenerates otherwise
XMts ts vbs vdd vdd sg13_lv_pmos w=150u l=0.5u ng=30  ; 150 uA
XMks1 tsa clkb_latch ts ts sg13_lv_pmos w=12u l=0.13u ng=4  ; series pair: opens on dlyb, closes on clkb_latch
XMks1d tsi dlyb tsa ts sg13_lv_pmos w=12u l=0.13u ng=4
XMks2 tsx clk_latch ts ts sg13_lv_pmos w=8u l=0.13u ng=2
XMks2d tsx dly ts ts sg13_lv_pmos w=8u l=0.13u ng=2
XMs3 un mp tsi tsi sg13_lv_pmos w=6u l=0.13u ng=2
XMs4 up mn tsi tsi sg13_lv_pmos w=6u l=0.13u ng=2
XMu1 sn dlyb un un sg13_lv_pmos w=6u l=0.13u ng=2  ; cascodes shut while the slave holds, so sp and sn never load mp and mn
XMu2 sp dlyb up up sg13_lv_pmos w=6u l=0.13u ng=2
XMs5 sn sp tsx tsx sg13_lv_pmos w=10u l=0.13u ng=2
XMs6 sp sn tsx tsx sg13_lv_pmos w=10u l=0.13u ng=2
XRsp sp vss vss rppd w=1u l=12.42u  ; 3.3 kohm, 0.5 V swing
XRsn sn vss vss rppd w=1u l=12.42u

* CML TO CMOS
XMtc tc vbs vdd vdd sg13_lv_pmos w=150u l=0.5u ng=30  ; 150 uA
XMc3 cd sp tc tc sg13_lv_pmos w=8u l=0.13u ng=2
XMc4 co sn tc tc sg13_lv_pmos w=8u l=0.13u ng=2
XMc5 cd cd vss vss sg13_lv_nmos w=1.5u l=0.2u
XMc6 co cd vss vss sg13_lv_nmos w=1.5u l=0.2u
XMo1p ob co vdd vdd sg13_lv_pmos w=2u l=0.13u
XMo1n ob co vss vss sg13_lv_nmos w=2u l=0.13u
XMo2p out ob vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  ; drives the wire to the logic and a flip-flop input
XMo2n out ob vss vss sg13_lv_nmos w=3u l=0.13u ng=2
.ends comparator
