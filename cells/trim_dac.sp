.subckt trim_dac vdd vss vbtrim trim0 trim1 trim2 trim3 trim4 up down
* BIT COMPLEMENTS
XMi0p b0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMi0n b0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMi1p b1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMi1n b1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMi2p b2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMi2n b2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMi3p b3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMi3n b3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMi4p b4 trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMi4n b4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u

* UNIT SOURCES
* 32 equal units, each its own instance so that each takes its own mismatch draw, drawn as one
* common-centroid array; bit k owns 2^k of them and Uh is the half-step unit
XMuh sh vbtrim vdd vdd sg13_lv_pmos w=2u l=2u  ; 4 um2 and a third of a volt of overdrive keep a unit within 1 %
XMu0_0 s0 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu1_0 s1 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu1_1 s1 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu2_0 s2 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu2_1 s2 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu2_2 s2 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu2_3 s2 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu3_0 s3 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu3_1 s3 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu3_2 s3 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu3_3 s3 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu3_4 s3 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu3_5 s3 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu3_6 s3 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu3_7 s3 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_0 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_1 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_2 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_3 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_4 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_5 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_6 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_7 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_8 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_9 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_10 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_11 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_12 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_13 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_14 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u
XMu4_15 s4 vbtrim vdd vdd sg13_lv_pmos w=2u l=2u

* STEERING
* Every unit always flows into one of the two loads, so their common mode does not move with
* the code. Bits 0 to 3 send their units to down when set and the sign bit sends its 16 to up
* when set. With Uh, which always flows into up, the net current into down is 2c units for c
* from -16 to 15, so code 0 leaves no net current and each code moves the threshold by two units.
XMhu up vss sh vdd sg13_lv_pmos w=0.5u l=0.13u  ; always on, the same drop as the bit switches
XMd0 down b0 s0 vdd sg13_lv_pmos w=0.5u l=0.13u
XMp0 up trim0 s0 vdd sg13_lv_pmos w=0.5u l=0.13u
XMd1 down b1 s1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMp1 up trim1 s1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMd2 down b2 s2 vdd sg13_lv_pmos w=0.5u l=0.13u
XMp2 up trim2 s2 vdd sg13_lv_pmos w=0.5u l=0.13u
XMd3 down b3 s3 vdd sg13_lv_pmos w=1u l=0.13u
XMp3 up trim3 s3 vdd sg13_lv_pmos w=1u l=0.13u
XMd4 down trim4 s4 vdd sg13_lv_pmos w=2u l=0.13u
XMp4 up b4 s4 vdd sg13_lv_pmos w=2u l=0.13u
.ends trim_dac
