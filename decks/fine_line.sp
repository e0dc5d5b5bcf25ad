* ${name}: fine line of ${line}, ${length_um} um in ${segments} symmetric segments
* Each segment is half a shunt, the series branch and half a shunt, from the truncated
* Foster forms of one segment; the inner half shunts are merged into full ones.
.subckt ${name} near far ref
${series}
${shunts}
.ends ${name}
