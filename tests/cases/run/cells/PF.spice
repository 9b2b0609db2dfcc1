* PF: a synthetic physical cell of the run order test (tests/run_order.py), stage 2; never built.
*@ physical fill
*@ stage 2
.subckt PF VPWR VGND
.ends PF
