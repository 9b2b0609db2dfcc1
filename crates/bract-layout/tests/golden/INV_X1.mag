magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -36 300 228 666
<< pwell >>
rect 0 0 192 300
<< nmoslvt >>
rect 81 47 111 195
<< scpmos >>
rect 81 395 111 619
<< ndiff >>
rect 28 47 81 74
rect 111 47 164 74
rect 28 74 36 176
rect 70 74 81 176
rect 111 74 122 176
rect 156 74 164 176
rect 28 176 81 195
rect 111 176 164 195
<< pdiff >>
rect 28 395 81 418
rect 111 395 164 418
rect 28 418 36 588
rect 70 418 81 588
rect 111 418 122 588
rect 156 418 164 588
rect 28 588 81 619
rect 111 588 164 619
<< ndiffc >>
rect 36 74 70 176
rect 122 74 156 176
<< pdiffc >>
rect 36 418 70 588
rect 122 418 156 588
<< poly >>
rect 81 21 111 47
rect 81 195 111 223
rect 23 223 111 239
rect 23 239 33 273
rect 67 239 111 273
rect 23 273 111 289
rect 81 289 111 395
rect 81 619 111 645
<< polycont >>
rect 33 239 67 273
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 192 17
rect 36 17 70 74
rect 122 58 161 74
rect 156 74 161 176
rect 36 176 70 192
rect 122 176 161 418
rect 31 233 65 239
rect 17 239 33 273
rect 67 239 83 273
rect 31 273 65 357
rect 36 402 70 418
rect 156 418 161 588
rect 36 588 70 649
rect 122 588 161 604
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 192 683
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 31 649 65 683
rect 127 649 161 683
<< metal1 >>
rect 0 -48 192 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 192 17
rect 0 17 192 48
rect 0 618 192 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 192 683
rect 0 683 192 714
<< labels >>
flabel locali s 31 239 65 273 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 127 239 161 273 0 FreeSans 200 0 0 0 Y
port 2 nsew signal output
flabel metal1 s 0 618 192 714 0 FreeSans 200 0 0 0 VPWR
port 3 nsew power bidirectional abutment
flabel metal1 s 0 -48 192 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel nwell s 0 300 192 666 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 0 0 192 300 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 666
string LEFclass CORE
string LEFsite bract_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 192 300
string MASKHINTS_NPC 0 219 192 361
string MASKHINTS_NSDM 0 0 192 370
string MASKHINTS_PSDM 0 370 192 666
<< end >>
