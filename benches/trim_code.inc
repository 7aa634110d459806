* SIGNED TRIM CODE
* Bit k of the two's complement of the code on node code drives bk, at vdd or 0.
.subckt trim_code code b0 b1 b2 b3 b4
Bu unsigned 0 v=floor(v(code)+0.5)+32*(v(code)<-0.5)
Bb0 b0 0 v={vdd}*(floor(v(unsigned)/1+0.001)-2*floor(v(unsigned)/2+0.001))
Bb1 b1 0 v={vdd}*(floor(v(unsigned)/2+0.001)-2*floor(v(unsigned)/4+0.001))
Bb2 b2 0 v={vdd}*(floor(v(unsigned)/4+0.001)-2*floor(v(unsigned)/8+0.001))
Bb3 b3 0 v={vdd}*(floor(v(unsigned)/8+0.001)-2*floor(v(unsigned)/16+0.001))
Bb4 b4 0 v={vdd}*(floor(v(unsigned)/16+0.001)-2*floor(v(unsigned)/32+0.001))
.ends trim_code
