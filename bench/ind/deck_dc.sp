* --- input state {code}: {state}
{alters}
op
let s{code}_leak = i(vdd)
print s{code}_leak
{output_lets}
