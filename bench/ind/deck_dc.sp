* --- input state {code}: {state}
{alters}
op
let {tag}{code}_leak = i(vdd)
print {tag}{code}_leak
{output_lets}
