magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 14 -17 446 203
<< scnmos >>
rect 86 50 116 160
rect 172 50 202 160
rect 258 50 288 160
rect 344 50 374 160
<< scpmoshvt >>
rect 86 320 116 490
rect 172 320 202 490
rect 258 320 288 490
rect 344 320 374 490
<< ndiff >>
rect 33 122 86 160
rect 33 88 41 122
rect 75 88 86 122
rect 33 50 86 88
rect 116 122 172 160
rect 116 88 127 122
rect 161 88 172 122
rect 116 50 172 88
rect 202 122 258 160
rect 202 88 213 122
rect 247 88 258 122
rect 202 50 258 88
rect 288 122 344 160
rect 288 88 299 122
rect 333 88 344 122
rect 288 50 344 88
rect 374 122 427 160
rect 374 88 385 122
rect 419 88 427 122
rect 374 50 427 88
<< pdiff >>
rect 33 472 86 490
rect 33 438 41 472
rect 75 438 86 472
rect 33 404 86 438
rect 33 370 41 404
rect 75 370 86 404
rect 33 320 86 370
rect 116 472 172 490
rect 116 438 127 472
rect 161 438 172 472
rect 116 404 172 438
rect 116 370 127 404
rect 161 370 172 404
rect 116 320 172 370
rect 202 472 258 490
rect 202 438 213 472
rect 247 438 258 472
rect 202 404 258 438
rect 202 370 213 404
rect 247 370 258 404
rect 202 320 258 370
rect 288 472 344 490
rect 288 438 299 472
rect 333 438 344 472
rect 288 404 344 438
rect 288 370 299 404
rect 333 370 344 404
rect 288 320 344 370
rect 374 472 427 490
rect 374 438 385 472
rect 419 438 427 472
rect 374 404 427 438
rect 374 370 385 404
rect 419 370 427 404
rect 374 320 427 370
<< ndiffc >>
rect 41 88 75 122
rect 127 88 161 122
rect 213 88 247 122
rect 299 88 333 122
rect 385 88 419 122
<< pdiffc >>
rect 41 438 75 472
rect 41 370 75 404
rect 127 438 161 472
rect 127 370 161 404
rect 213 438 247 472
rect 213 370 247 404
rect 299 438 333 472
rect 299 370 333 404
rect 385 438 419 472
rect 385 370 419 404
<< poly >>
rect 86 490 116 516
rect 172 490 202 516
rect 258 490 288 516
rect 344 490 374 516
rect 86 265 116 320
rect 172 265 202 320
rect 258 265 288 320
rect 344 265 374 320
rect 86 249 374 265
rect 86 215 213 249
rect 247 215 374 249
rect 86 199 374 215
rect 86 160 116 199
rect 172 160 202 199
rect 258 160 288 199
rect 344 160 374 199
rect 86 24 116 50
rect 172 24 202 50
rect 258 24 288 50
rect 344 24 374 50
<< polycont >>
rect 213 215 247 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 41 472 75 527
rect 41 404 75 438
rect 41 354 75 370
rect 127 472 161 488
rect 127 404 161 438
rect 127 318 161 370
rect 213 472 247 527
rect 213 404 247 438
rect 213 354 247 370
rect 299 472 333 488
rect 299 404 333 438
rect 299 318 333 370
rect 385 472 419 527
rect 385 404 419 438
rect 385 354 419 370
rect 127 284 333 318
rect 41 122 75 138
rect 41 17 75 88
rect 127 122 161 284
rect 197 215 213 249
rect 247 215 263 249
rect 197 199 263 215
rect 127 72 161 88
rect 213 122 247 138
rect 213 17 247 88
rect 299 122 333 284
rect 299 72 333 88
rect 385 122 419 138
rect 385 17 419 88
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 561 460 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 0 496 460 527
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
rlabel locali 197 199 263 249 0 A
port 1 nsew signal input
rlabel locali 127 199 161 249 0 Y
port 2 nsew signal output
rlabel metal1 0 496 460 592 0 VPWR
port 3 nsew power bidirectional abutment
rlabel metal1 0 -48 460 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell 29 527 63 561 0 VPB
port 5 nsew power bidirectional
rlabel pwell 29 -17 63 17 0 VNB
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 460 544
string MASKHINTS_NPC 0 195 460 269
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
<< end >>
