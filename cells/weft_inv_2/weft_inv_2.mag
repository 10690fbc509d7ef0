magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 14 -17 262 203
<< scnmos >>
rect 80 50 110 160
rect 166 50 196 160
<< scpmoshvt >>
rect 80 320 110 490
rect 166 320 196 490
<< ndiff >>
rect 27 122 80 160
rect 27 88 35 122
rect 69 88 80 122
rect 27 50 80 88
rect 110 122 166 160
rect 110 88 121 122
rect 155 88 166 122
rect 110 50 166 88
rect 196 122 249 160
rect 196 88 207 122
rect 241 88 249 122
rect 196 50 249 88
<< pdiff >>
rect 27 472 80 490
rect 27 438 35 472
rect 69 438 80 472
rect 27 404 80 438
rect 27 370 35 404
rect 69 370 80 404
rect 27 320 80 370
rect 110 472 166 490
rect 110 438 121 472
rect 155 438 166 472
rect 110 404 166 438
rect 110 370 121 404
rect 155 370 166 404
rect 110 320 166 370
rect 196 472 249 490
rect 196 438 207 472
rect 241 438 249 472
rect 196 404 249 438
rect 196 370 207 404
rect 241 370 249 404
rect 196 320 249 370
<< ndiffc >>
rect 35 88 69 122
rect 121 88 155 122
rect 207 88 241 122
<< pdiffc >>
rect 35 438 69 472
rect 35 370 69 404
rect 121 438 155 472
rect 121 370 155 404
rect 207 438 241 472
rect 207 370 241 404
<< poly >>
rect 80 490 110 516
rect 166 490 196 516
rect 80 265 110 320
rect 166 265 196 320
rect 25 249 196 265
rect 25 215 35 249
rect 69 215 196 249
rect 25 199 196 215
rect 80 160 110 199
rect 166 160 196 199
rect 80 24 110 50
rect 166 24 196 50
<< polycont >>
rect 35 215 69 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 35 472 69 527
rect 35 404 69 438
rect 35 354 69 370
rect 121 472 155 488
rect 121 404 155 438
rect 19 215 35 249
rect 69 215 85 249
rect 19 199 85 215
rect 35 122 69 138
rect 35 17 69 88
rect 121 122 155 370
rect 207 472 241 527
rect 207 404 241 438
rect 207 354 241 370
rect 121 72 155 88
rect 207 122 241 138
rect 207 17 241 88
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 561 276 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 496 276 527
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
rlabel locali 19 199 85 249 0 A
port 1 nsew signal input
rlabel locali 121 199 155 249 0 Y
port 2 nsew signal output
rlabel metal1 0 496 276 592 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 0 -48 276 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell 29 527 63 561 0 VPB
port 5 nsew power bidirectional
rlabel pwell 29 -17 63 17 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NPC 0 195 276 269
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
<< end >>
