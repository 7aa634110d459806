.subckt ladder vreft vrefb t1 t2 t3 t4 t5 t6 t7 vss
* SEGMENTS
* Each segment is its body at 260 ohm/sq plus two 17.5 ohm heads at w=2u. The inner
* segments are longer and the outer ones shorter than a uniform 250 ohm, so that the
* thresholds fall evenly at the converter input behind the buffer's compression
* (odd cubic term near -1.0 /V^2 of its gain). The outer taps keep 3/8 of the span from
* the middle, so comparators 1 and 7 sit where they did.
XR1 vrefb t1 vss rppd w=2u l=1.66u  ; 250 ohm
XR2 t1 t2 vss rppd w=2u l=1.55u  ; 236 ohm
XR3 t2 t3 vss rppd w=2u l=1.68u  ; 253 ohm
XR4 t3 t4 vss rppd w=2u l=1.74u  ; 261 ohm, also the trim reference's segment
XR5 t4 t5 vss rppd w=2u l=1.74u
XR6 t5 t6 vss rppd w=2u l=1.68u
XR7 t6 t7 vss rppd w=2u l=1.55u
XR8 t7 vreft vss rppd w=2u l=1.66u

* TAP DECOUPLING
* 2 pF a tap holds the taps against preamplifier kickback
XC1 t1 vss cap_cmim w=36.5u l=36.5u
XC2 t2 vss cap_cmim w=36.5u l=36.5u
XC3 t3 vss cap_cmim w=36.5u l=36.5u
XC4 t4 vss cap_cmim w=36.5u l=36.5u
XC5 t5 vss cap_cmim w=36.5u l=36.5u
XC6 t6 vss cap_cmim w=36.5u l=36.5u
XC7 t7 vss cap_cmim w=36.5u l=36.5u
.ends ladder
