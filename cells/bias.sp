.subckt bias vdd vss t4 t5 ota vbp vbtrim
* OTA TAIL
* a plain resistor bias, so the OTA runs as soon as the supply does and the loop needs no start-up circuit
XRot nbo vss vss rppd w=0.5u l=60u  ; 31 kohm, about 20 uA
XMob nbo nbo vdd vdd sg13_lv_pmos w=2u l=1u
XMot ntail nbo vdd vdd sg13_lv_pmos w=4u l=1u  ; 40 uA

* SYMMETRICAL OTA
* its output reaches vbp through the ota pin, so a bench can break the loop there
* a three-mirror OTA, because vbp must reach 0.72 V at ff_hot and a five-transistor stage put its input pair in triode there
XM1 na t4 ntail vdd sg13_lv_pmos w=16u l=1u  ; weak inversion at 0.2 V input, gm near 0.4 mS
XM2 nb x ntail vdd sg13_lv_pmos w=16u l=1u
XM3 na na vss vss sg13_lv_nmos w=4u l=2u  ; long mirrors, 4% systematic offset left at tt
XM4 nb nb vss vss sg13_lv_nmos w=4u l=2u
XM5 nc na vss vss sg13_lv_nmos w=4u l=2u
XM6 ota nb vss vss sg13_lv_nmos w=4u l=2u
XM7 nc nc vdd vdd sg13_lv_pmos w=2u l=2u
XM8 ota nc vdd vdd sg13_lv_pmos w=2u l=2u
XCc vbp vdd cap_cmim w=10u l=10u  ; 150 fF beside several pF of tail gates, sets the dominant pole

* REFERENCE CURRENT
* the OTA holds x at t4, so the reference is V(t4)/R_ref and every I R in the core is a resistor ratio times the ladder
XMref nd vbp vdd vdd sg13_lv_pmos w=2u l=0.3u m=4  ; 4 units U, 12.5 uA each
XRdrop nd x vss rppd w=1u l=45.6u  ; 12 kohm drops 0.6 V, so Mref's Vsd is near the tails'
XRref x vss vss rppd w=1u l=15.2u  ; 4 kohm, 50 uA

* TRIM REFERENCE
* A replica of four preamplifier pairs in parallel sees one whole ladder segment, t5 against t4.
* Its output difference, scaled by Mnc to Mnd and shared by the ten-unit diode, is the trim unit.
* The step is two units over the preamplifier's gm, so a fixed share of the segment at every corner.
XMrt rtail vbp vdd vdd sg13_lv_pmos w=128u l=0.3u ng=64  ; four preamplifier tails, 800 uA
XMr1a r1 t5 rtail rtail sg13_lv_pmos w=20u l=0.2u ng=4  ; same device as a preamplifier input, four instances a side
XMr1b r1 t5 rtail rtail sg13_lv_pmos w=20u l=0.2u ng=4
XMr1c r1 t5 rtail rtail sg13_lv_pmos w=20u l=0.2u ng=4
XMr1d r1 t5 rtail rtail sg13_lv_pmos w=20u l=0.2u ng=4
XMr2a rd t4 rtail rtail sg13_lv_pmos w=20u l=0.2u ng=4
XMr2b rd t4 rtail rtail sg13_lv_pmos w=20u l=0.2u ng=4
XMr2c rd t4 rtail rtail sg13_lv_pmos w=20u l=0.2u ng=4
XMr2d rd t4 rtail rtail sg13_lv_pmos w=20u l=0.2u ng=4
XMn1 r1 r1 vss vss sg13_lv_nmos w=48u l=1u ng=8
XMn1c rd r1 vss vss sg13_lv_nmos w=48u l=1u ng=8
XMnd rd rd vss vss sg13_lv_nmos w=24u l=1u ng=4  ; near the current density of Mn1, so rd sits at r1 and the subtraction is exact
XMnc vbtrim rd vss vss sg13_lv_nmos w=3.35u l=1u  ; 3.5 um scaled by 250/261 ohm of the middle segment, for a 3.9 mV step at tt
XMpd vbtrim vbtrim vdd vdd sg13_lv_pmos w=20u l=2u ng=10  ; ten trim units
.ends bias
