magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -36 300 324 666
<< pwell >>
rect 0 0 288 300
<< nmoslvt >>
rect 80 47 110 195
rect 166 47 196 195
<< scpmos >>
rect 80 395 110 619
rect 166 395 196 619
<< ndiff >>
rect 27 47 80 74
rect 110 47 166 195
rect 196 47 249 74
rect 27 74 35 176
rect 69 74 80 176
rect 196 74 207 176
rect 241 74 249 176
rect 27 176 80 195
rect 196 176 249 195
<< pdiff >>
rect 27 395 80 418
rect 110 395 166 418
rect 196 395 249 418
rect 27 418 35 588
rect 69 418 80 588
rect 110 418 121 588
rect 155 418 166 588
rect 196 418 207 588
rect 241 418 249 588
rect 27 588 80 619
rect 110 588 166 619
rect 196 588 249 619
<< ndiffc >>
rect 35 74 69 176
rect 207 74 241 176
<< pdiffc >>
rect 35 418 69 588
rect 121 418 155 588
rect 207 418 241 588
<< poly >>
rect 80 21 110 47
rect 166 21 196 47
rect 80 195 110 291
rect 166 195 196 223
rect 166 223 265 239
rect 166 239 221 273
rect 255 239 265 273
rect 166 273 265 289
rect 166 289 196 395
rect 23 291 110 307
rect 23 307 33 341
rect 67 307 110 341
rect 23 341 110 357
rect 80 357 110 395
rect 80 619 110 645
rect 166 619 196 645
<< polycont >>
rect 221 239 255 273
rect 33 307 67 341
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 207 17 241 74
rect 35 58 69 74
rect 35 176 69 239
rect 207 176 241 192
rect 223 233 257 239
rect 35 239 161 273
rect 205 239 221 273
rect 255 239 271 273
rect 121 273 155 418
rect 223 273 257 357
rect 17 307 33 341
rect 67 307 83 341
rect 31 341 65 357
rect 35 402 69 418
rect 207 402 241 418
rect 35 588 69 649
rect 121 588 155 604
rect 207 588 241 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 288 683
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
<< metal1 >>
rect 0 -48 288 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 0 17 288 48
rect 0 618 288 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 288 683
rect 0 683 288 714
<< labels >>
flabel locali s 31 307 65 341 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 223 239 257 273 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 127 239 161 273 0 FreeSans 200 0 0 0 Y
port 3 nsew signal output
flabel metal1 s 0 618 288 714 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel metal1 s 0 -48 288 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel nwell s 0 300 288 666 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell s 0 0 288 300 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 666
string LEFclass CORE
string LEFsite bract_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 288 300
string MASKHINTS_NPC 0 219 288 361
string MASKHINTS_NSDM 0 0 288 370
string MASKHINTS_PSDM 0 370 288 666
<< end >>
