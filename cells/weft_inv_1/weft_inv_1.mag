magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 14 -17 262 203
<< scnmos >>
rect 123 50 153 160
<< scpmoshvt >>
rect 123 320 153 490
<< ndiff >>
rect 70 122 123 160
rect 70 88 78 122
rect 112 88 123 122
rect 70 50 123 88
rect 153 122 206 160
rect 153 88 164 122
rect 198 88 206 122
rect 153 50 206 88
<< pdiff >>
rect 70 472 123 490
rect 70 438 78 472
rect 112 438 123 472
rect 70 404 123 438
rect 70 370 78 404
rect 112 370 123 404
rect 70 320 123 370
rect 153 472 206 490
rect 153 438 164 472
rect 198 438 206 472
rect 153 404 206 438
rect 153 370 164 404
rect 198 370 206 404
rect 153 320 206 370
<< ndiffc >>
rect 78 88 112 122
rect 164 88 198 122
<< pdiffc >>
rect 78 438 112 472
rect 78 370 112 404
rect 164 438 198 472
rect 164 370 198 404
<< poly >>
rect 123 490 153 516
rect 123 265 153 320
rect 68 249 153 265
rect 68 215 78 249
rect 112 215 153 249
rect 68 199 153 215
rect 123 160 153 199
rect 123 24 153 50
<< polycont >>
rect 78 215 112 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 78 472 112 527
rect 78 404 112 438
rect 78 354 112 370
rect 164 472 198 488
rect 164 404 198 438
rect 62 215 78 249
rect 112 215 128 249
rect 62 199 128 215
rect 78 122 112 138
rect 78 17 112 88
rect 164 122 198 370
rect 164 72 198 88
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
rlabel locali 62 199 128 249 0 A
port 1 nsew signal input
rlabel locali 164 199 198 249 0 Y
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
