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
rect 28 47 81 67
rect 111 47 164 67
rect 28 67 36 101
rect 70 67 81 101
rect 111 67 122 101
rect 156 67 164 101
rect 28 101 81 135
rect 111 101 164 135
rect 28 135 36 169
rect 70 135 81 169
rect 111 135 122 169
rect 156 135 164 169
rect 28 169 81 195
rect 111 169 164 195
<< pdiff >>
rect 28 395 81 429
rect 111 395 164 429
rect 28 429 36 463
rect 70 429 81 463
rect 111 429 122 463
rect 156 429 164 463
rect 28 463 81 497
rect 111 463 164 497
rect 28 497 36 531
rect 70 497 81 531
rect 111 497 122 531
rect 156 497 164 531
rect 28 531 81 565
rect 111 531 164 565
rect 28 565 36 599
rect 70 565 81 599
rect 111 565 122 599
rect 156 565 164 599
rect 28 599 81 619
rect 111 599 164 619
<< ndiffc >>
rect 36 67 70 101
rect 122 67 156 101
rect 36 135 70 169
rect 122 135 156 169
<< pdiffc >>
rect 36 429 70 463
rect 122 429 156 463
rect 36 497 70 531
rect 122 497 156 531
rect 36 565 70 599
rect 122 565 156 599
<< poly >>
rect 81 21 111 47
rect 81 195 111 229
rect 21 229 111 239
rect 21 239 37 273
rect 71 239 111 273
rect 21 273 111 283
rect 81 283 111 395
rect 81 619 111 645
<< polycont >>
rect 37 239 71 273
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 192 17
rect 36 17 70 67
rect 122 51 161 67
rect 156 67 161 101
rect 36 101 70 135
rect 122 101 161 135
rect 156 135 161 169
rect 36 169 70 185
rect 122 169 161 429
rect 37 223 71 239
rect 31 239 37 273
rect 31 273 71 289
rect 31 289 65 341
rect 36 413 70 429
rect 156 429 161 463
rect 36 463 70 497
rect 122 463 161 497
rect 156 497 161 531
rect 36 531 70 565
rect 122 531 161 565
rect 156 565 161 599
rect 36 599 70 649
rect 122 599 161 615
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
flabel locali s 31 242 65 276 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 127 242 161 276 0 FreeSans 200 0 0 0 Y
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
