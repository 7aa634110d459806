.subckt buffer vdd vss hp hn vbp outp outn
* TAIL BIAS
* The tail runs at a sixth of the bias reference's current density, which
* lowers its saturation voltage by about 60 mV and keeps it saturated at ss
* and 1.14 V with the pair's bulk at vdd. vbp cannot set that density, so a
* copy of the reference is turned round in an NMOS mirror into a wide diode.
XMr nm vbp vdd vdd sg13_lv_pmos w=16u l=0.3u ng=8  ; 8 reference units, 100 uA
XRm nm nr vss rppd w=1u l=9u  ; 2.4 kohm keeps Mr's Vsd near the reference device's
XMnd nr nr vss vss sg13_lv_nmos w=40u l=4u ng=2  ; long, so the copy moves 3 % at most over Vds
XMnm vbt nr vss vss sg13_lv_nmos w=40u l=4u ng=2
XMpd vbt vbt vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20  ; 1 uA/um
XMt tail vbt vdd vdd sg13_lv_pmos w=2300u l=0.5u ng=460  ; 23 diodes, 2.5 mA, Vdsat 0.13 V at ss_cold

* DEGENERATED PAIR
* The pair inverts, so outp is the drain of the device driven by hn. Both
* devices share an n-well at vdd. The reverse body bias raises abs(Vtp) most
* at ff_hot, where the device with the lower gate otherwise left saturation at
* full scale.
XRsp tail sp vss rppd w=12u l=2.03u  ; 51 ohm, wide so that the contacts, with their negative TC, are a small part
XRsn tail sn vss rppd w=12u l=2.03u
XCs sp sn cap_cmim w=26u l=26u  ; 1 pF, the zero on the output pole at ss_cold without overshoot at ff_hot
XMp outn hp sp vdd sg13_lv_pmos w=170u l=0.13u ng=34  ; narrow enough to keep 60 mV of saturation margin at ff_hot full scale
XMn outp hn sn vdd sg13_lv_pmos w=170u l=0.13u ng=34

* LOADS
* Each output drives seven comparator inputs and 100 fF of wire.
XRlp outp vss vss rppd w=6u l=3.12u  ; 147 ohm, rppd like the bias reference, so the common mode is a resistor ratio times t4
XRln outn vss vss rppd w=6u l=3.12u
.ends buffer
