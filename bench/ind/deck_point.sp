* --- point {n} edge {k}: {what}
* the related input {rel} goes {v0} V -> {v1} V from {e} s; the other inputs hold. The
* transient starts from the DC operating point of the starting input vector.
{alters}
tran {tmax} {tstop} 0 {tmax}
* output level and supply current just before the edge (the DC state) and at the end
meas tran p{n}e{k}_lv0 FIND v({out}) AT={pre}
meas tran p{n}e{k}_lv1 FIND v({out}) AT={post}
meas tran p{n}e{k}_id0 FIND i(vdd) AT={pre}
meas tran p{n}e{k}_id1 FIND i(vdd) AT={post}
* output threshold crossings (the one in the output's direction is used)
meas tran p{n}e{k}_mid_r WHEN v({out})={v_out_rise} CROSS=1
meas tran p{n}e{k}_mid_f WHEN v({out})={v_out_fall} CROSS=1
meas tran p{n}e{k}_lo_r WHEN v({out})={v_lo_rise} CROSS=1
meas tran p{n}e{k}_hi_r WHEN v({out})={v_hi_rise} CROSS=1
meas tran p{n}e{k}_lo_f WHEN v({out})={v_lo_fall} CROSS=1
meas tran p{n}e{k}_hi_f WHEN v({out})={v_hi_fall} CROSS=1
* charge from the supply and into the related input over the edge's window
meas tran p{n}e{k}_q INTEG i(vdd) FROM={e} TO={end}
meas tran p{n}e{k}_qi INTEG i(vin_{rel}) FROM={e} TO={end}
