* --- point {n} edge {k}: {what}
* the related input {rel} goes {v0} V -> {v1} V from {e} s; the other inputs hold. The
* transient starts from the DC operating point of the starting input vector.
{alters}
tran {tmax} {tstop} 0 {tmax}
* output level just before the edge (the DC state) and at the end
meas tran p{n}e{k}_lv0 FIND v({out}) AT={pre}
meas tran p{n}e{k}_lv1 FIND v({out}) AT={post}
* output threshold crossings (the one in the output's direction is used)
meas tran p{n}e{k}_mid_r WHEN v({out})={v_out_rise} CROSS=1
meas tran p{n}e{k}_mid_f WHEN v({out})={v_out_fall} CROSS=1
meas tran p{n}e{k}_lo_r WHEN v({out})={v_lo_rise} CROSS=1
meas tran p{n}e{k}_hi_r WHEN v({out})={v_hi_rise} CROSS=1
meas tran p{n}e{k}_lo_f WHEN v({out})={v_lo_fall} CROSS=1
meas tran p{n}e{k}_hi_f WHEN v({out})={v_hi_fall} CROSS=1
* charge into the related input over the edge's window (pin capacitance)
meas tran p{n}e{k}_qi INTEG i(vin_{rel}) FROM={e} TO={end}
* the energy window (char/POWER.md): from the edge to {spans} x the edge's time scale, the
* larger of |delay| and transition in the output's direction, past the ramp's end {ramp_end}
if p{n}e{k}_lv0 lt {vhalf}
let p{n}e{k}_tau = abs(p{n}e{k}_mid_r - {t_in})
let p{n}e{k}_tr = abs(p{n}e{k}_hi_r - p{n}e{k}_lo_r)
else
let p{n}e{k}_tau = abs(p{n}e{k}_mid_f - {t_in})
let p{n}e{k}_tr = abs(p{n}e{k}_hi_f - p{n}e{k}_lo_f)
end
if p{n}e{k}_tr gt p{n}e{k}_tau
let p{n}e{k}_tau = p{n}e{k}_tr
end
let p{n}e{k}_te = {ramp_end} + {spans} * p{n}e{k}_tau
if p{n}e{k}_te gt {tstop}
let p{n}e{k}_te = {tstop}
end
print p{n}e{k}_te
* charge from the supply and into the load over the window, the supply current at its end
meas tran p{n}e{k}_q INTEG i(vdd) FROM={e} TO=$&p{n}e{k}_te
meas tran p{n}e{k}_ql INTEG i(vl_{out_pin}) FROM={e} TO=$&p{n}e{k}_te
meas tran p{n}e{k}_ie FIND i(vdd) AT=$&p{n}e{k}_te
