magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -36 300 132 666
<< pwell >>
rect 0 0 96 300
<< psubdiff >>
rect 27 101 69 125
rect 27 125 31 159
rect 65 125 69 159
rect 27 159 69 183
<< nsubdiff >>
rect 27 471 69 495
rect 27 495 31 529
rect 65 495 69 529
rect 27 529 69 553
<< psubdiffcont >>
rect 31 125 65 159
<< nsubdiffcont >>
rect 31 495 65 529
<< locali >>
rect 0 -17 31 17
rect 65 -17 96 17
rect 31 17 65 125
rect 31 159 65 175
rect 31 479 65 495
rect 31 529 65 649
rect 0 649 31 683
rect 65 649 96 683
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
<< metal1 >>
rect 0 -48 96 -17
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 17 96 48
rect 0 618 96 649
rect 0 649 31 683
rect 65 649 96 683
rect 0 683 96 714
<< labels >>
flabel metal1 s 0 618 96 714 0 FreeSans 200 0 0 0 VPWR
port 1 nsew power bidirectional abutment
flabel metal1 s 0 -48 96 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 96 666
string LEFclass CORE WELLTAP
string LEFsite bract_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 96 300
string MASKHINTS_NSDM 0 0 96 76 0 446 96 578
string MASKHINTS_PSDM 0 76 96 208 0 578 96 666
<< end >>
