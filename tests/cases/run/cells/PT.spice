* PT: a synthetic physical cell of the run order test (tests/run_order.py), stage 1; never built.
*@ physical tap
*@ stage 1
.subckt PT VPWR VGND
.ends PT
