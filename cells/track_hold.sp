.subckt track_hold vdd vss vinp vinn clk_th hp hn
* SWITCHES
XM1a vinp clk_th hp vss sg13_lv_nmos w=24u l=0.13u ng=6  ; 84 ohm at 0.35 V in at ss_cold, 2.8 GHz of track bandwidth with the 50 ohm source
XM1b vinn clk_th hn vss sg13_lv_nmos w=24u l=0.13u ng=6

* FEEDTHROUGH DUMMIES
* Always off. Each couples the opposite input into the held node through the
* same off-state capacitance as M1, so input feedthrough in hold cancels.
XM2a vinn vss hp vss sg13_lv_nmos w=24u l=0.13u ng=6  ; equal to M1 so the two couplings match
XM2b vinp vss hn vss sg13_lv_nmos w=24u l=0.13u ng=6

* INJECTION DUMMIES
* Shorted devices on the inverted clock take back the channel charge and the
* overlap charge that M1 puts on the held node when it opens. The inverter sits
* here, not in the clock driver, so that the dummies always turn on after M1
* is off. Turned on first, they would draw their charge from the input instead.
XMia clkb_th clk_th vss vss sg13_lv_nmos w=2u l=0.13u
XMip clkb_th clk_th vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM3a hp clkb_th hp vss sg13_lv_nmos w=10u l=0.13u ng=2  ; 0.42 of M1: the input side takes more than half of M1's charge
XM3b hn clkb_th hn vss sg13_lv_nmos w=10u l=0.13u ng=2

* HOLD CAPACITORS
XCha hp vss cap_cmim w=8.1u l=8.1u  ; 100 fF, the low end, since the buffer input adds about 200 fF
XChb hn vss cap_cmim w=8.1u l=8.1u
.ends track_hold
