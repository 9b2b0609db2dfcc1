* --- point {n}: {what}
* the related input {rel} rises at {e0} s and falls at {e1} s; the other inputs hold
{alters}
tran {tmax} {tstop} 0 {tmax}
* output level and supply current just before each edge and at the end
meas tran p{n}_lv0 FIND v({out}) AT={pre0}
meas tran p{n}_lv1 FIND v({out}) AT={pre1}
meas tran p{n}_lv2 FIND v({out}) AT={pre2}
meas tran p{n}_id0 FIND i(vdd) AT={pre0}
meas tran p{n}_id1 FIND i(vdd) AT={pre1}
meas tran p{n}_id2 FIND i(vdd) AT={pre2}
* output threshold crossings, first (edge 1) and second (edge 2)
meas tran p{n}_mid_r_1 WHEN v({out})={v_out_rise} CROSS=1
meas tran p{n}_mid_r_2 WHEN v({out})={v_out_rise} CROSS=2
meas tran p{n}_mid_f_1 WHEN v({out})={v_out_fall} CROSS=1
meas tran p{n}_mid_f_2 WHEN v({out})={v_out_fall} CROSS=2
meas tran p{n}_lo_r_1 WHEN v({out})={v_lo_rise} CROSS=1
meas tran p{n}_lo_r_2 WHEN v({out})={v_lo_rise} CROSS=2
meas tran p{n}_hi_r_1 WHEN v({out})={v_hi_rise} CROSS=1
meas tran p{n}_hi_r_2 WHEN v({out})={v_hi_rise} CROSS=2
meas tran p{n}_lo_f_1 WHEN v({out})={v_lo_fall} CROSS=1
meas tran p{n}_lo_f_2 WHEN v({out})={v_lo_fall} CROSS=2
meas tran p{n}_hi_f_1 WHEN v({out})={v_hi_fall} CROSS=1
meas tran p{n}_hi_f_2 WHEN v({out})={v_hi_fall} CROSS=2
* charge from the supply and into the related input over each edge's window
meas tran p{n}_q0 INTEG i(vdd) FROM={e0} TO={end0}
meas tran p{n}_q1 INTEG i(vdd) FROM={e1} TO={end1}
meas tran p{n}_qi0 INTEG i(vin_{rel}) FROM={e0} TO={end0}
meas tran p{n}_qi1 INTEG i(vin_{rel}) FROM={e1} TO={end1}
