magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nmoslvt >>
rect 40 0 60 40
<< ndiff >>
rect 0 0 40 4
rect 60 0 100 40
rect 0 4 2 36
rect 18 4 40 36
rect 0 36 40 40
<< ndiffc >>
rect 2 4 18 36
<< poly >>
rect 40 -20 60 0
rect 40 40 60 60
<< locali >>
rect 0 0 20 4
rect 0 4 2 36
rect 18 4 20 36
rect 0 36 20 72
rect 0 72 2 80
rect 18 72 20 80
<< viali >>
rect 2 72 18 88
<< metal1 >>
rect 0 70 100 72
rect 0 72 2 88
rect 18 72 100 88
rect 0 88 100 90
<< labels >>
flabel locali s 0 40 20 60 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 70 100 90 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 100 80
string MASKHINTS_NSDM 0 0 100 40 0 60 100 80
<< end >>
